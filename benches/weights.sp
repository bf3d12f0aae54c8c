espsar weights bench
*----------------------------------------------------------------------
* weights.sp  Input gain and bit steps at the top plates
*----------------------------------------------------------------------
* Typed out by weights.tcl; edit that script, not this file.

.include ../cells/espsar.spice

*--- Parameters --------------------------------------------------------

.param vcm  = 0.6
.param edge = 0.06n

*--- Supplies and references -------------------------------------------

.include board.spice

*--- Input, 100 ohm per side, one level a frame -----------------------

vinp   inp_s 0 pwl(0 {vcm+0.2}
+ 53n {vcm+0.2} 54n {vcm+0.2}
+ 108n {vcm+0.2} 109n {vcm-0.2}
+ 163n {vcm-0.2} 164n {vcm-0.21248}
+ 218n {vcm-0.21248} 219n {vcm+0.10624}
+ 273n {vcm+0.10624} 274n {vcm+0.05312}
+ 328n {vcm+0.05312} 329n {vcm+0.02656}
+ 383n {vcm+0.02656} 384n {vcm+0.01328}
+ 438n {vcm+0.01328} 439n {vcm+0.00664}
+ 493n {vcm+0.00664} 494n {vcm+0.00332}
+ 548n {vcm+0.00332} 549n {vcm+0.00166}
+ 603n {vcm+0.00166} 604n {vcm+0.00083}
+ 658n {vcm+0.00083} 659n {vcm+0.000415}
+ 713n {vcm+0.000415} 714n {vcm-0.000415}
+ 768n {vcm-0.000415} 769n {vcm+0.212065}
+ 823n {vcm+0.212065} 824n {vcm+0.105825})
vinn   inn_s 0 pwl(0 {vcm-0.2}
+ 53n {vcm-0.2} 54n {vcm-0.2}
+ 108n {vcm-0.2} 109n {vcm+0.2}
+ 163n {vcm+0.2} 164n {vcm+0.21248}
+ 218n {vcm+0.21248} 219n {vcm-0.10624}
+ 273n {vcm-0.10624} 274n {vcm-0.05312}
+ 328n {vcm-0.05312} 329n {vcm-0.02656}
+ 383n {vcm-0.02656} 384n {vcm-0.01328}
+ 438n {vcm-0.01328} 439n {vcm-0.00664}
+ 493n {vcm-0.00664} 494n {vcm-0.00332}
+ 548n {vcm-0.00332} 549n {vcm-0.00166}
+ 603n {vcm-0.00166} 604n {vcm-0.00083}
+ 658n {vcm-0.00083} 659n {vcm-0.000415}
+ 713n {vcm-0.000415} 714n {vcm+0.000415}
+ 768n {vcm+0.000415} 769n {vcm-0.212065}
+ 823n {vcm-0.212065} 824n {vcm-0.105825})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock held high, so the strobe stays low -------------------------

vclk   clk_s 0 {vdd}
rclk   clk_s clk 50

*--- Logic outputs ----------------------------------------------------

vtrk   l_trk 0 pwl(0 {vdd}
+ 25n {vdd} 25.06n 0 55n 0 55.06n {vdd}
+ 80n {vdd} 80.06n 0 110n 0 110.1n {vdd}
+ 135n {vdd} 135.1n 0 165n 0 165.1n {vdd}
+ 190n {vdd} 190.1n 0 220n 0 220.1n {vdd}
+ 245n {vdd} 245.1n 0 275n 0 275.1n {vdd}
+ 300n {vdd} 300.1n 0 330n 0 330.1n {vdd}
+ 355n {vdd} 355.1n 0 385n 0 385.1n {vdd}
+ 410n {vdd} 410.1n 0 440n 0 440.1n {vdd}
+ 465n {vdd} 465.1n 0 495n 0 495.1n {vdd}
+ 520n {vdd} 520.1n 0 550n 0 550.1n {vdd}
+ 575n {vdd} 575.1n 0 605n 0 605.1n {vdd}
+ 630n {vdd} 630.1n 0 660n 0 660.1n {vdd}
+ 685n {vdd} 685.1n 0 715n 0 715.1n {vdd}
+ 740n {vdd} 740.1n 0 770n 0 770.1n {vdd}
+ 795n {vdd} 795.1n 0 825n 0 825.1n {vdd}
+ 850n {vdd} 850.1n 0)
vdec   l_dec 0 pwl(0 0
+ 25n 0 25.06n {vdd} 54.94n {vdd} 55n 0
+ 80n 0 80.06n {vdd} 109.9n {vdd} 110n 0
+ 135n 0 135.1n {vdd} 164.9n {vdd} 165n 0
+ 190n 0 190.1n {vdd} 219.9n {vdd} 220n 0
+ 245n 0 245.1n {vdd} 274.9n {vdd} 275n 0
+ 300n 0 300.1n {vdd} 329.9n {vdd} 330n 0
+ 355n 0 355.1n {vdd} 384.9n {vdd} 385n 0
+ 410n 0 410.1n {vdd} 439.9n {vdd} 440n 0
+ 465n 0 465.1n {vdd} 494.9n {vdd} 495n 0
+ 520n 0 520.1n {vdd} 549.9n {vdd} 550n 0
+ 575n 0 575.1n {vdd} 604.9n {vdd} 605n 0
+ 630n 0 630.1n {vdd} 659.9n {vdd} 660n 0
+ 685n 0 685.1n {vdd} 714.9n {vdd} 715n 0
+ 740n 0 740.1n {vdd} 769.9n {vdd} 770n 0
+ 795n 0 795.1n {vdd} 824.9n {vdd} 825n 0
+ 850n 0 850.1n {vdd} 879.9n {vdd} 880n 0)
* bit 9 is cleared from mid code, every other bit is set
vdac9  l_dac9 0 pwl(0 {vdd} 198n {vdd} 198.1n 0 219.5n 0 219.6n {vdd} 748n {vdd} 748.1n 0 769.5n 0 769.6n {vdd})
vdac8  l_dac8 0 pwl(0 0 253n 0 253.1n {vdd} 274.5n {vdd} 274.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 797n 0 797.1n {vdd} 803n {vdd} 803.1n 0)
vdac7  l_dac7 0 pwl(0 0 308n 0 308.1n {vdd} 329.5n {vdd} 329.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 852n 0 852.1n {vdd} 858n {vdd} 858.1n 0)
vdac6  l_dac6 0 pwl(0 0 363n 0 363.1n {vdd} 384.5n {vdd} 384.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac5  l_dac5 0 pwl(0 0 418n 0 418.1n {vdd} 439.5n {vdd} 439.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac4  l_dac4 0 pwl(0 0 473n 0 473.1n {vdd} 494.5n {vdd} 494.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac3  l_dac3 0 pwl(0 0 528n 0 528.1n {vdd} 549.5n {vdd} 549.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac2  l_dac2 0 pwl(0 0 583n 0 583.1n {vdd} 604.5n {vdd} 604.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac1  l_dac1 0 pwl(0 0 638n 0 638.1n {vdd} 659.5n {vdd} 659.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)
vdac0  l_dac0 0 pwl(0 0 693n 0 693.1n {vdd} 714.5n {vdd} 714.6n 0 748n 0 748.1n {vdd} 769.5n {vdd} 769.6n 0 803n 0 803.1n {vdd} 824.5n {vdd} 824.6n 0 858n 0 858.1n {vdd} 879.5n {vdd} 879.6n 0)

*--- Converter without its logic --------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Measures ---------------------------------------------------------

* From zero, since the operating point fails at ss_cold. The warm-up
* frame covers the power-up.
.tran 20p 880n uic

.meas tran held_pos find par('v(xdut.top_p)-v(xdut.top_n)') at=90n
.meas tran held_neg find par('v(xdut.top_p)-v(xdut.top_n)') at=145n
.meas tran cm_held  find par('(v(xdut.top_p)+v(xdut.top_n))/2') at=90n
.meas tran before9 find par('v(xdut.top_p)-v(xdut.top_n)') at=197.8n
.meas tran after9  find par('v(xdut.top_p)-v(xdut.top_n)') at=212n
.meas tran before8 find par('v(xdut.top_p)-v(xdut.top_n)') at=252.8n
.meas tran after8  find par('v(xdut.top_p)-v(xdut.top_n)') at=267n
.meas tran before7 find par('v(xdut.top_p)-v(xdut.top_n)') at=307.8n
.meas tran after7  find par('v(xdut.top_p)-v(xdut.top_n)') at=322n
.meas tran before6 find par('v(xdut.top_p)-v(xdut.top_n)') at=362.8n
.meas tran after6  find par('v(xdut.top_p)-v(xdut.top_n)') at=377n
.meas tran before5 find par('v(xdut.top_p)-v(xdut.top_n)') at=417.8n
.meas tran after5  find par('v(xdut.top_p)-v(xdut.top_n)') at=432n
.meas tran before4 find par('v(xdut.top_p)-v(xdut.top_n)') at=472.8n
.meas tran after4  find par('v(xdut.top_p)-v(xdut.top_n)') at=487n
.meas tran before3 find par('v(xdut.top_p)-v(xdut.top_n)') at=527.8n
.meas tran after3  find par('v(xdut.top_p)-v(xdut.top_n)') at=542n
.meas tran before2 find par('v(xdut.top_p)-v(xdut.top_n)') at=582.8n
.meas tran after2  find par('v(xdut.top_p)-v(xdut.top_n)') at=597n
.meas tran before1 find par('v(xdut.top_p)-v(xdut.top_n)') at=637.8n
.meas tran after1  find par('v(xdut.top_p)-v(xdut.top_n)') at=652n
.meas tran before0 find par('v(xdut.top_p)-v(xdut.top_n)') at=692.8n
.meas tran after0  find par('v(xdut.top_p)-v(xdut.top_n)') at=707n
.meas tran before_boundary9 find par('v(xdut.top_p)-v(xdut.top_n)') at=747.8n
.meas tran after_boundary9  find par('v(xdut.top_p)-v(xdut.top_n)') at=762n
.meas tran before_boundary8 find par('v(xdut.top_p)-v(xdut.top_n)') at=802.8n
.meas tran after_boundary8  find par('v(xdut.top_p)-v(xdut.top_n)') at=817n
.meas tran before_boundary7 find par('v(xdut.top_p)-v(xdut.top_n)') at=857.8n
.meas tran after_boundary7  find par('v(xdut.top_p)-v(xdut.top_n)') at=872n

.end
