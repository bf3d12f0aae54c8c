espsar settle bench
*----------------------------------------------------------------------
* settle.sp  MSB transition at the top plates and preamp
*----------------------------------------------------------------------

.include ../cells/espsar.spice

*--- Parameters ---------------------------------------------------------

.param period = 12.5n
.param tco    = 0.80n      $ slow-corner clock-to-output of the routed logic, as in rtl/sar_logic.spice
.param edge   = 60p
.param t0     = 100n       $ power-up hold, which charges the boot capacitors
.param edge3  = {t0+5n+3*period}
.param edge4  = {t0+5n+4*period}
.param edge5  = {t0+5n+5*period}
.param vcm    = 0.6
.param vdiff  = -0.431     $ leaves a residue near zero after the MSB transition

*--- Supplies and references ----------------------------------------------

.include board.spice

*--- Input, 100 ohm per side ---------------------------------------------------

vinp   inp_s 0 {vcm+vdiff/2}
vinn   inn_s 0 {vcm-vdiff/2}
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock from 50 ohm -----------------------------------------------------------

* The clock stays high after edge 4, so no strobe kicks the preamplifier
* while it settles. The strobe of cycle 3 gives the strobe delay.
vclk   clk_s 0 pwl(0 0
+ {t0+5n-0.1n} 0 {t0+5n+0.1n} {vdd} {t0+5n+period/2-0.1n} {vdd} {t0+5n+period/2+0.1n} 0
+ {t0+5n+period-0.1n} 0 {t0+5n+period+0.1n} {vdd} {t0+5n+1.5*period-0.1n} {vdd} {t0+5n+1.5*period+0.1n} 0
+ {t0+5n+2*period-0.1n} 0 {t0+5n+2*period+0.1n} {vdd} {t0+5n+2.5*period-0.1n} {vdd} {t0+5n+2.5*period+0.1n} 0
+ {t0+5n+3*period-0.1n} 0 {t0+5n+3*period+0.1n} {vdd} {t0+5n+3.5*period-0.1n} {vdd} {t0+5n+3.5*period+0.1n} 0
+ {t0+5n+4*period-0.1n} 0 {t0+5n+4*period+0.1n} {vdd})
rclk   clk_s clk 50

*--- Logic outputs: track ends at edge 3, MSB cleared and bit 8 set at edge 4 ---

* The run starts from zero with uic: with the tracking group on the
* boosted gates, ngspice no longer finds an operating point in track,
* even through its transient fallback. A hold from 4 ns to t0 charges the
* boot capacitors, which only recharge in hold, and sets every node before
* the track that is measured.
vtrk   l_trk 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0 {t0} 0 {t0+edge} {vdd} {edge3+tco} {vdd} {edge3+tco+edge} 0)
vdec   l_dec 0 pwl(0 0 {edge3+tco} 0 {edge3+tco+edge} {vdd})
vdac9  l_dac9 0 pwl(0 {vdd} {edge4+tco} {vdd} {edge4+tco+edge} 0)
vdac8  l_dac8 0 pwl(0 0 {edge4+tco} 0 {edge4+tco+edge} {vdd})
vdac0  l_dac0 0 pwl(0 0 {edge5+tco} 0 {edge5+tco+edge} {vdd})
vdac7  l_dac7 0 0
vdac6  l_dac6 0 0
vdac5  l_dac5 0 0
vdac4  l_dac4 0 0
vdac3  l_dac3 0 0
vdac2  l_dac2 0 0
vdac1  l_dac1 0 0

*--- Converter without its logic -------------------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Run ------------------------------------------------------------------------

.tran 10p 182n uic
.meas tran strobe3 when v(xdut.strobe)={vdd/2} rise=1 from={edge3}
.meas tran plate_p9 when v(xdut.p9)={vcm} rise=1 from={edge4}
.meas tran plate_n9 when v(xdut.n9)={vcm} fall=1 from={edge4}

.control
set wr_singlescale
run
linearize v(clk) v(xdut.top_p) v(xdut.top_n) v(xdut.xcomparator.amp_p) v(xdut.xcomparator.amp_n) v(vrefp) v(vrefn)
let top_d = v(xdut.top_p)-v(xdut.top_n)
let amp_d = v(xdut.xcomparator.amp_p)-v(xdut.xcomparator.amp_n)
let top_cm = (v(xdut.top_p)+v(xdut.top_n))/2
wrdata settle.txt v(clk) top_d amp_d v(vrefp) v(vrefn) top_cm
.endc

.end
