espsar range bench
*----------------------------------------------------------------------
* range.sp  Full scale and sampled offset of the converter core
*----------------------------------------------------------------------

.include ../cells/espsar.spice

*--- Parameters --------------------------------------------------------

.param vcm  = 0.6
.param edge = 0.06n

*--- Supplies and references -------------------------------------------

.include board.spice

*--- Input, 100 ohm per side ---------------------------------------------

* Frames of 55 ns: warm-up at zero, +0.4 V and -0.4 V for the gain, then
* zero again for the offset and the full swing.
vinp   inp_s 0 pwl(0 {vcm}
+ 53n {vcm} 54n {vcm+0.2}
+ 108n {vcm+0.2} 109n {vcm-0.2}
+ 163n {vcm-0.2} 164n {vcm})
vinn   inn_s 0 pwl(0 {vcm}
+ 53n {vcm} 54n {vcm-0.2}
+ 108n {vcm-0.2} 109n {vcm+0.2}
+ 163n {vcm+0.2} 164n {vcm})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock held high, so the strobe stays low ---------------------------

vclk   clk_s 0 {vdd}
rclk   clk_s clk 50

*--- Logic outputs --------------------------------------------------------

vtrk   l_trk 0 pwl(0 {vdd}
+ 25n {vdd} 25.06n 0 55n 0 55.06n {vdd}
+ 80n {vdd} 80.06n 0 110n 0 110.06n {vdd}
+ 135n {vdd} 135.06n 0 165n 0 165.06n {vdd}
+ 190n {vdd} 190.06n 0)
vdec   l_dec 0 pwl(0 0
+ 25n 0 25.06n {vdd} 54.94n {vdd} 55n 0
+ 80n 0 80.06n {vdd} 109.94n {vdd} 110n 0
+ 135n 0 135.06n {vdd} 164.94n {vdd} 165n 0
+ 190n 0 190.06n {vdd})

* Mid code in track and hold, then code 0 from 200 ns and code 1023
* from 215 ns
vdac9  l_dac9 0 pwl(0 {vdd} 200n {vdd} 200.06n 0 215n 0 215.06n {vdd})
vdac8  l_dac8 0 pwl(0 0 215n 0 215.06n {vdd})
vdac7  l_dac7 0 pwl(0 0 215n 0 215.06n {vdd})
vdac6  l_dac6 0 pwl(0 0 215n 0 215.06n {vdd})
vdac5  l_dac5 0 pwl(0 0 215n 0 215.06n {vdd})
vdac4  l_dac4 0 pwl(0 0 215n 0 215.06n {vdd})
vdac3  l_dac3 0 pwl(0 0 215n 0 215.06n {vdd})
vdac2  l_dac2 0 pwl(0 0 215n 0 215.06n {vdd})
vdac1  l_dac1 0 pwl(0 0 215n 0 215.06n {vdd})
vdac0  l_dac0 0 pwl(0 0 215n 0 215.06n {vdd})

*--- Converter without its logic -------------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Measures ----------------------------------------------------------------

* From zero, since the operating point fails at ss_cold.
.tran 20p 230n uic

.meas tran held_pos  find par('v(xdut.top_p)-v(xdut.top_n)') at=90n
.meas tran held_neg  find par('v(xdut.top_p)-v(xdut.top_n)') at=145n
.meas tran held_zero find par('v(xdut.top_p)-v(xdut.top_n)') at=199.8n
.meas tran code_low  find par('v(xdut.top_p)-v(xdut.top_n)') at=214.8n
.meas tran code_high find par('v(xdut.top_p)-v(xdut.top_n)') at=229.8n

.end
