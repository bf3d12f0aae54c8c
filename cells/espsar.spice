*----------------------------------------------------------------------
* espsar.spice  Converter top level
*----------------------------------------------------------------------
* The logic subcircuit sar_logic comes from rtl/sar_logic.spice, which a
* converter bench includes beside this file. Block benches drive
* espsar_core from sources in place of the logic.

.subckt espsar_core vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+ l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd vss
*.PININFO vinp:I vinn:I vrefp:B vrefn:B clk:I clk_l:O l_trk:I l_dec:I l_dac9:I l_dac8:I l_dac7:I l_dac6:I l_dac5:I l_dac4:I l_dac3:I l_dac2:I l_dac1:I l_dac0:I cmp:O vdd:B vss:B

*--- Sampler and array --------------------------------------------------

xsampler vinp vinn top_p top_n p9g p6 n9g n6 trk trk_b vdd vss sampler
xcdac    top_p top_n
+        p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 vss cdac

*--- Bottom-plate drivers -------------------------------------------------

xdriver  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+        trkg trkg_b
+        p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0
+        vrefp vrefn vdd vss cdac_driver

*--- Comparator -------------------------------------------------------------

xcomparator top_p top_n en strobe cmp cmp_b vdd vss comparator
cwire_cmp   cmp vss 4f  ;* logic input pin and route

*--- Buffers ----------------------------------------------------------------

xbuffers clk clk_l l_trk l_dec
+        l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0
+        trk trk_b trkg trkg_b en strobe
+        dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+        vdd vss buffers

.ends espsar_core

.subckt espsar vinp vinn vrefp vrefn clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss
*.PININFO vinp:I vinn:I vrefp:B vrefn:B clk:I rst_n:I data9:O data8:O data7:O data6:O data5:O data4:O data3:O data2:O data1:O data0:O valid:O vdd:B vss:B

xcore  vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd vss espsar_core
xlogic clk_l rst_n cmp l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_logic

.ends espsar
