espsar power bench
*----------------------------------------------------------------------
* power.sp  Supply and reference power over whole frames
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

xdut   vinp vinn vrefp vrefn clk rst_n
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 espsar

*--- Run: one frame to settle, then four whole frames -------------------------------

* The run starts from zero with uic, since the operating point with the
* d_cosim bridges does not converge. The first frame is not counted.
.control
set wr_singlescale
tran 0.1n 1.04u uic
let source_diff = v(inp_s) - v(inn_s)
let input_vpp = vecmax(source_diff) - vecmin(source_diff)
print input_vpp
linearize v(clk) v(vdd) v(refp_s) v(refn_s) i(vdd) i(vrefp) i(vrefn)
let supply = -i(vdd)
let refp = -i(vrefp)
let refn = -i(vrefn)
wrdata power.txt v(clk) supply refp refn
.endc

.end
