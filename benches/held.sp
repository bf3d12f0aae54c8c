espsar held bench
*----------------------------------------------------------------------
* held.sp  Drift of the held top plates over a conversion
*----------------------------------------------------------------------

.include ../cells/espsar.spice

*--- Parameters ---------------------------------------------------------

.param period = 12.5n
.param edge   = 60p
.param t0     = 100n             $ power-up hold, which charges the boot capacitors
.param track  = {3*period}
.param hold   = {13*period}
.param ta     = {t0+track}       $ sampling instant of frame a
.param tb     = {ta+hold+track}  $ sampling instant of frame b
.param move   = 8n               $ array to the null code, as in the weights bench
.param vcm    = 0.6
.param vfull  = 0.75             $ differential input, near each end of the range

*--- Supplies and references ----------------------------------------------

.include board.spice

*--- Input, 100 ohm per side: +vfull in frame a, -vfull in frame b -------------

vinp   inp_s 0 pwl(0 {vcm+vfull/2} {ta+hold-2n} {vcm+vfull/2} {ta+hold-1n} {vcm-vfull/2})
vinn   inn_s 0 pwl(0 {vcm-vfull/2} {ta+hold-2n} {vcm-vfull/2} {ta+hold-1n} {vcm+vfull/2})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock held high, so the strobe stays low -----------------------------------

vclk   clk_s 0 {vdd}
rclk   clk_s clk 50

*--- Logic outputs --------------------------------------------------------------

* The array goes to the code nearest each input, 964 and 60, so the top
* plates sit near zero and each off switch holds the whole input across
* it, as at the end of a conversion.
vtrk   l_trk 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0 {t0} 0 {t0+edge} {vdd} {ta} {vdd} {ta+edge} 0
+ {ta+hold} 0 {ta+hold+edge} {vdd} {tb} {vdd} {tb+edge} 0)
vdec   l_dec 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {ta+hold-edge} {vdd} {ta+hold} 0 {tb} 0 {tb+edge} {vdd})
vdac9  l_dac9 0 pwl(0 {vdd} {tb+move} {vdd} {tb+move+edge} 0)
vdac8  l_dac8 0 pwl(0 0 {ta+move} 0 {ta+move+edge} {vdd} {ta+hold-edge} {vdd} {ta+hold} 0)
vdac7  l_dac7 0 pwl(0 0 {ta+move} 0 {ta+move+edge} {vdd} {ta+hold-edge} {vdd} {ta+hold} 0)
vdac6  l_dac6 0 pwl(0 0 {ta+move} 0 {ta+move+edge} {vdd} {ta+hold-edge} {vdd} {ta+hold} 0)
vdac5  l_dac5 0 pwl(0 0 {tb+move} 0 {tb+move+edge} {vdd})
vdac4  l_dac4 0 pwl(0 0 {tb+move} 0 {tb+move+edge} {vdd})
vdac3  l_dac3 0 pwl(0 0 {tb+move} 0 {tb+move+edge} {vdd})
vdac2  l_dac2 0 pwl(0 0 {ta+move} 0 {ta+move+edge} {vdd} {ta+hold-edge} {vdd} {ta+hold} 0
+ {tb+move} 0 {tb+move+edge} {vdd})
vdac1  l_dac1 0 0
vdac0  l_dac0 0 0

*--- Converter without its logic -------------------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Run ------------------------------------------------------------------------

* From the first decision after the move to the end of the hold, which
* is as long as a conversion's ten decide and three reset cycles. The run
* starts from zero with uic, since with the tracking group on the boosted
* gates ngspice finds no operating point in track at ss_cold; the hold
* from 4 ns to t0 charges the boot capacitors and sets every node.
.tran 50p {tb+hold} uic
.meas tran start_a find par('v(xdut.top_p)-v(xdut.top_n)') at={ta+move+6n}
.meas tran end_a   find par('v(xdut.top_p)-v(xdut.top_n)') at={ta+hold-1n}
.meas tran start_b find par('v(xdut.top_p)-v(xdut.top_n)') at={tb+move+6n}
.meas tran end_b   find par('v(xdut.top_p)-v(xdut.top_n)') at={tb+hold-1n}
.meas tran drift_a_mv param='(end_a-start_a)*1e3'
.meas tran drift_b_mv param='(end_b-start_b)*1e3'
.meas tran drift_mv   param='max(abs(drift_a_mv), abs(drift_b_mv))'

.end
