espsar ramp bench
*----------------------------------------------------------------------
* ramp.sp  Conversions of a slow differential ramp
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
.param low    = $LOW           $ first scored input, differential
.param high   = $HIGH          $ last scored input
.param slope  = {(high-low)/((frames-1)*frame)}
.param stop   = {first+frames*frame}

*--- Supplies and references ----------------------------------------------

.include $ROOT/benches/board.spice

*--- Ramp input, 100 ohm per side --------------------------------------------

vinp   inp_s 0 pwl(0 {vcm+(low-slope*first)/2} {stop} {vcm+(low+slope*(stop-first))/2})
vinn   inn_s 0 pwl(0 {vcm-(low-slope*first)/2} {stop} {vcm-(low+slope*(stop-first))/2})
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

*--- Run ------------------------------------------------------------------------

* The run starts from zero with uic, because the operating point with the
* d_cosim bridges fails at ss_cold. Reset and the warm-up frame cover the
* power-up.
*
* The input is read at the sources, not at the pins, as the weights bench
* reads its gain. At the sampling edge the sampler kicks the pins by about
* 0.4 % of the input through the 100 ohm.
.control
set wr_singlescale
save inp_s inn_s valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ xdut.xcore.trk xdut.xcore.top_p xdut.xcore.top_n xdut.xcore.strobe xdut.cmp
+ xdut.xcore.p9 xdut.xcore.n9 xdut.xcore.p0 xdut.xcore.en
tran 0.1n $STOP uic
linearize
wrdata ramp.txt v(inp_s,inn_s) v(xdut.xcore.trk) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata ramp_waves.txt v(xdut.xcore.top_p) v(xdut.xcore.top_n) v(xdut.xcore.strobe) v(xdut.cmp) v(xdut.xcore.p9) v(xdut.xcore.n9) v(xdut.xcore.p0) v(xdut.xcore.en)
.endc

.end
