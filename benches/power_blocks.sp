espsar power bench, one supply per block
*----------------------------------------------------------------------
* power_blocks.sp  Written by power_blocks.tcl from power.sp and
* espsar.spice; edit those, not this file.
*----------------------------------------------------------------------

.include ../cells/espsar.spice
.include ../rtl/sar_logic.spice

*--- Parameters ---------------------------------------------------------

.param period = 12.5n
.param frame  = {16*period}
.param fin    = {1973/4096/frame}   $ bin 1973 of a 4096-point record at the frame rate
.param peak   = 0.4                 $ per side, so 1.6 Vpp differential

*--- Supplies, references and a full-scale sine ------------------------------

.include board.spice
vinp   inp_s 0 sin(0.6 {peak} {fin})
vinn   inn_s 0 sin(0.6 {-peak} {fin})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock from 50 ohm, reset ---------------------------------------------------

vclk   clk_s 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
rclk   clk_s clk 50
vrst   rst_s 0 pwl(0 0 21n 0 21.2n {vdd})
rrst   rst_s rst_n 50

*--- Converter ------------------------------------------------------------------

* espsar and espsar_core lifted to the top, each block on its own supply
vsup_sampler vdd vdd_sampler 0
vsup_driver vdd vdd_driver 0
vsup_comparator vdd vdd_comparator 0
vsup_buffers vdd vdd_buffers 0
xsampler vinp vinn top_p top_n p9g p6 n9g n6 trk trk_b vdd_sampler 0 sampler
xcdac top_p top_n p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 0 cdac
xdriver dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trkg trkg_b p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 vrefp vrefn vdd_driver 0 cdac_driver
xcomparator top_p top_n en strobe cmp cmp_b vdd_comparator 0 comparator
cwire_cmp cmp 0 4f
xbuffers clk clk_l l_trk l_dec l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 trk trk_b trkg trkg_b en strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd_buffers 0 buffers
xlogic clk_l rst_n cmp l_trk l_dec l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_logic

*--- Run: one frame to settle, then four whole frames -------------------------------

* The run starts from zero with uic, since the operating point with the
* d_cosim bridges does not converge. The first frame is not counted.
.control
set wr_singlescale
tran 0.1n 1.04u uic
let source_diff = v(inp_s) - v(inn_s)
let input_vpp = vecmax(source_diff) - vecmin(source_diff)
print input_vpp
linearize v(clk) v(vdd) v(refp_s) v(refn_s) i(vdd) i(vrefp) i(vrefn) i(vsup_sampler) i(vsup_driver) i(vsup_comparator) i(vsup_buffers)
let supply = -i(vdd)
let refp = -i(vrefp)
let refn = -i(vrefn)
wrdata power_blocks.txt v(clk) supply refp refn i(vsup_sampler) i(vsup_driver) i(vsup_comparator) i(vsup_buffers)
.endc

.end

