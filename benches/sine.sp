espsar sine bench
*----------------------------------------------------------------------
* sine.sp  Conversions of a coherent differential sine
*----------------------------------------------------------------------
* measure/ramp_bench.py fills in the $ names and runs this deck.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/espsar.spice
.include $ROOT/rtl/sar_logic.spice
.options $OPTIONS

*--- Parameters ---------------------------------------------------------

.param period = 12.5n
.param frame  = {16*period}
.param first  = $FIRST        $ nominal sampling instant of the first scored frame
.param frames = $FRAMES
.param vcm    = 0.6
.param amp    = $AMPLITUDE    $ V peak, differential
.param fin    = $FREQUENCY
.param phase  = $PHASE        $ degrees at time zero, so the slice continues the record

*--- Sine input, 100 ohm per side ----------------------------------------

vinp   inp_s 0 sin({vcm} {amp/2} {fin} 0 0 {phase})
vinn   inn_s 0 sin({vcm} {-amp/2} {fin} 0 0 {phase})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Supplies and references ----------------------------------------------

.include $ROOT/benches/board.spice

*--- Clock from 50 ohm, reset ---------------------------------------------------

vclk   clk_s 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
rclk   clk_s clk 50
vrst   rst_s 0 pwl(0 0 21n 0 21.2n {vdd})
rrst   rst_s rst_n 50

*--- Converter ------------------------------------------------------------------

xdut   vinp vinn vrefp vrefn clk rst_n
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 espsar

*--- Run ------------------------------------------------------------------------

* From zero with uic, as in the ramp deck, and the frame before the
* first scored one is a warm-up. The input is read at the sources.
.control
set wr_singlescale
save inp_s inn_s valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 xdut.xcore.trk
tran 0.1n $STOP uic
linearize
wrdata sine.txt v(inp_s,inn_s) v(xdut.xcore.trk) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc

.end
