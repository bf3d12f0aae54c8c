#----------------------------------------------------------------------
# sar_logic.sdc  Constraints of the SAR logic at 80 MHz
#----------------------------------------------------------------------

# Every budget counts from the edge at the clk port, where the analog
# timing of the converter starts too, so the insertion delay of the
# clock tree is spent inside each budget.

#--- Clock ------------------------------------------------------------

set clk_period 12.5

create_clock -name clk -period $clk_period [get_ports clk]

#--- Derates ----------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#--- Drivers and loads ------------------------------------------------

set buffered [get_ports {trk dec dac[*]}]
set user     [get_ports {data[*] valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cmp}]

# The first stage of the dac9 buffer (5.1 um of gate, about 8 fF) and
# 15 fF of route. The model's clock-to-output in rtl/sar_logic.spice
# assumes the same load.
set_load 0.023 $buffered

# data and valid leave the converter for the user's logic, so a longer
# route than to the buffers is assumed.
set_load 0.050 $user

#--- Inputs -----------------------------------------------------------

# cmp is resolved at most 10 ns after the rising edge (strobe at the
# falling edge, 3 ns to resolve, SR latch). Its minimum of 0 is kept,
# although the SR latch holds until the next strobe.
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min  0.0 [get_ports cmp]

set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

#--- Outputs ----------------------------------------------------------

# trk, dec and dac drive the transistor buffers and must leave within
# 0.9 ns of the clock edge.
set_output_delay -clock clk -max [expr {$clk_period - 0.9}] $buffered
set_output_delay -clock clk -min 0.0 $buffered

# data and valid hold for a whole frame and are read a frame later.
# Half a period is a loose budget that keeps the paths timed.
set_output_delay -clock clk -max [expr {$clk_period / 2}] $user
set_output_delay -clock clk -min 0.0 $user
