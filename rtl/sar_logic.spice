*----------------------------------------------------------------------
* sar_logic.spice  SAR controller as a d_cosim instance
*----------------------------------------------------------------------

.subckt sar_logic clk rst_n cmp trk dec dac9 dac8 dac7 dac6 dac5 dac4
+ dac3 dac2 dac1 dac0 data9 data8 data7 data6 data5 data4 data3 data2
+ data1 data0 valid

*----------------------------------------------------------------------
* Bridges
*----------------------------------------------------------------------

* Equal thresholds at half the supply leave no unknown band on the inputs.
.model sar_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=60p t_fall=60p

*----------------------------------------------------------------------
* Controller
*----------------------------------------------------------------------

* Clock pin to dac in the routed logic at slow_1p08V_125C with the 5 %
* late derate: 0.35 ns of clock tree and 0.40 ns of flip-flop, 0.79 ns
* in all (make flow). The flip-flop alone would leave the converter
* benches faster than the silicon.
.param tclk_q = 0.80n

* d_cosim passes simulation= to dlopen, which resolves a relative path
* against the run folder, and ngspice lowers the case of a string .param.
* make logic therefore writes the model line with the absolute path of
* the library into build/logic, and ngspice resolves this include
* against the folder of this file.
.include ../build/logic/sar_logic_model.spice

* Use one instance per deck. The shim that vlnggen links in keeps its
* output history in static storage, shared by every instance that loads
* the same library.
ain  [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_logic_in

acore [clk_d rst_n_d cmp_d]
+ [trk_d dec_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d
+  data0_d valid_d] sar_logic_core

aout [trk_d dec_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d
+  data0_d valid_d]
+ [trk dec dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid]
+ sar_logic_out

.ends sar_logic
