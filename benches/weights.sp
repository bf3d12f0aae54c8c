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

vinp   inp_s 0 pwl(0 {vcm+0}
+ 53n {vcm+0} 54n {vcm+0.02656}
+ 108n {vcm+0.02656} 109n {vcm+0.01328}
+ 163n {vcm+0.01328} 164n {vcm+0.00664}
+ 218n {vcm+0.00664} 219n {vcm+0.00332}
+ 273n {vcm+0.00332} 274n {vcm+0.00166}
+ 328n {vcm+0.00166} 329n {vcm+0.00083}
+ 383n {vcm+0.00083} 384n {vcm+0.000415}
+ 438n {vcm+0.000415} 439n {vcm-0.000415}
+ 493n {vcm-0.000415} 494n {vcm+0.212065}
+ 548n {vcm+0.212065} 549n {vcm+0.105825}
+ 603n {vcm+0.105825} 604n {vcm-0.35}
+ 658n {vcm-0.35} 659n {vcm-0.225}
+ 713n {vcm-0.225} 714n {vcm-0.1}
+ 768n {vcm-0.1} 769n {vcm+0.1}
+ 823n {vcm+0.1} 824n {vcm+0.225}
+ 878n {vcm+0.225} 879n {vcm+0.35}
+ 933n {vcm+0.35} 934n {vcm+0})
vinn   inn_s 0 pwl(0 {vcm-0}
+ 53n {vcm-0} 54n {vcm-0.02656}
+ 108n {vcm-0.02656} 109n {vcm-0.01328}
+ 163n {vcm-0.01328} 164n {vcm-0.00664}
+ 218n {vcm-0.00664} 219n {vcm-0.00332}
+ 273n {vcm-0.00332} 274n {vcm-0.00166}
+ 328n {vcm-0.00166} 329n {vcm-0.00083}
+ 383n {vcm-0.00083} 384n {vcm-0.000415}
+ 438n {vcm-0.000415} 439n {vcm+0.000415}
+ 493n {vcm+0.000415} 494n {vcm-0.212065}
+ 548n {vcm-0.212065} 549n {vcm-0.105825}
+ 603n {vcm-0.105825} 604n {vcm+0.35}
+ 658n {vcm+0.35} 659n {vcm+0.225}
+ 713n {vcm+0.225} 714n {vcm+0.1}
+ 768n {vcm+0.1} 769n {vcm-0.1}
+ 823n {vcm-0.1} 824n {vcm-0.225}
+ 878n {vcm-0.225} 879n {vcm-0.35}
+ 933n {vcm-0.35} 934n {vcm-0})
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Clock held high, so the strobe stays low -------------------------

vclk   clk_s 0 {vdd}
rclk   clk_s clk 50

*--- Logic outputs ----------------------------------------------------

vtrk   l_trk 0 pwl(0 {vdd}
+ 25n {vdd} 25.06n 0 55n 0 55.06n {vdd}
+ 80n {vdd} 80.06n 0 110n 0 110.06n {vdd}
+ 135n {vdd} 135.06n 0 165n 0 165.06n {vdd}
+ 190n {vdd} 190.06n 0 220n 0 220.06n {vdd}
+ 245n {vdd} 245.06n 0 275n 0 275.06n {vdd}
+ 300n {vdd} 300.06n 0 330n 0 330.06n {vdd}
+ 355n {vdd} 355.06n 0 385n 0 385.06n {vdd}
+ 410n {vdd} 410.06n 0 440n 0 440.06n {vdd}
+ 465n {vdd} 465.06n 0 495n 0 495.06n {vdd}
+ 520n {vdd} 520.06n 0 550n 0 550.06n {vdd}
+ 575n {vdd} 575.06n 0 605n 0 605.06n {vdd}
+ 630n {vdd} 630.06n 0 660n 0 660.06n {vdd}
+ 685n {vdd} 685.06n 0 715n 0 715.06n {vdd}
+ 740n {vdd} 740.06n 0 770n 0 770.06n {vdd}
+ 795n {vdd} 795.06n 0 825n 0 825.06n {vdd}
+ 850n {vdd} 850.06n 0 880n 0 880.06n {vdd}
+ 905n {vdd} 905.06n 0 935n 0 935.06n {vdd}
+ 960n {vdd} 960.06n 0)
vdec   l_dec 0 pwl(0 0
+ 25n 0 25.06n {vdd} 54.94n {vdd} 55n 0
+ 80n 0 80.06n {vdd} 109.94n {vdd} 110n 0
+ 135n 0 135.06n {vdd} 164.94n {vdd} 165n 0
+ 190n 0 190.06n {vdd} 219.94n {vdd} 220n 0
+ 245n 0 245.06n {vdd} 274.94n {vdd} 275n 0
+ 300n 0 300.06n {vdd} 329.94n {vdd} 330n 0
+ 355n 0 355.06n {vdd} 384.94n {vdd} 385n 0
+ 410n 0 410.06n {vdd} 439.94n {vdd} 440n 0
+ 465n 0 465.06n {vdd} 494.94n {vdd} 495n 0
+ 520n 0 520.06n {vdd} 549.94n {vdd} 550n 0
+ 575n 0 575.06n {vdd} 604.94n {vdd} 605n 0
+ 630n 0 630.06n {vdd} 659.94n {vdd} 660n 0
+ 685n 0 685.06n {vdd} 714.94n {vdd} 715n 0
+ 740n 0 740.06n {vdd} 769.94n {vdd} 770n 0
+ 795n 0 795.06n {vdd} 824.94n {vdd} 825n 0
+ 850n 0 850.06n {vdd} 879.94n {vdd} 880n 0
+ 905n 0 905.06n {vdd} 934.94n {vdd} 935n 0
+ 960n 0 960.06n {vdd} 989.94n {vdd} 990n 0)
vdac9  l_dac9 0 pwl(0 {vdd} 473n {vdd} 473.06n 0 494.5n 0 494.56n {vdd} 638n {vdd} 638.06n 0 659.5n 0 659.56n {vdd} 693n {vdd} 693.06n 0 714.5n 0 714.56n {vdd} 748n {vdd} 748.06n 0 769.5n 0 769.56n {vdd})
vdac8  l_dac8 0 pwl(0 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 522n 0 522.06n {vdd} 528n {vdd} 528.06n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0)
vdac7  l_dac7 0 pwl(0 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 577n 0 577.06n {vdd} 583n {vdd} 583.06n 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0)
vdac6  l_dac6 0 pwl(0 0 88n 0 88.06n {vdd} 109.5n {vdd} 109.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 638n 0 638.06n {vdd} 659.5n {vdd} 659.56n 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0)
vdac5  l_dac5 0 pwl(0 0 143n 0 143.06n {vdd} 164.5n {vdd} 164.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0)
vdac4  l_dac4 0 pwl(0 0 198n 0 198.06n {vdd} 219.5n {vdd} 219.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 638n 0 638.06n {vdd} 659.5n {vdd} 659.56n 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0)
vdac3  l_dac3 0 pwl(0 0 253n 0 253.06n {vdd} 274.5n {vdd} 274.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 638n 0 638.06n {vdd} 659.5n {vdd} 659.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0)
vdac2  l_dac2 0 pwl(0 0 308n 0 308.06n {vdd} 329.5n {vdd} 329.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0)
vdac1  l_dac1 0 pwl(0 0 363n 0 363.06n {vdd} 384.5n {vdd} 384.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 638n 0 638.06n {vdd} 659.5n {vdd} 659.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0)
vdac0  l_dac0 0 pwl(0 0 418n 0 418.06n {vdd} 439.5n {vdd} 439.56n 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0)

*--- Converter without its logic --------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Charge probe on the held top plates ------------------------------

iprobe_p 0 xdut.top_p pwl(0 0 966n 0 966.06n 2e-6 971n 2e-6 971.06n 0)
iprobe_n xdut.top_n 0 pwl(0 0 966n 0 966.06n 2e-6 971n 2e-6 971.06n 0)
.param charge = 1e-14

*--- Measures ---------------------------------------------------------

* From zero, since the operating point fails at ss_cold. The warm-up
* frame covers the power-up. A 50 ps step reads every figure within
* 0.001 LSB of a 20 ps one, in half the time.
.tran 50p 990n uic

.meas tran before6 find par('v(xdut.top_p)-v(xdut.top_n)') at=87.8n
.meas tran after6  find par('v(xdut.top_p)-v(xdut.top_n)') at=102n
.meas tran before5 find par('v(xdut.top_p)-v(xdut.top_n)') at=142.8n
.meas tran after5  find par('v(xdut.top_p)-v(xdut.top_n)') at=157n
.meas tran before4 find par('v(xdut.top_p)-v(xdut.top_n)') at=197.8n
.meas tran after4  find par('v(xdut.top_p)-v(xdut.top_n)') at=212n
.meas tran before3 find par('v(xdut.top_p)-v(xdut.top_n)') at=252.8n
.meas tran after3  find par('v(xdut.top_p)-v(xdut.top_n)') at=267n
.meas tran before2 find par('v(xdut.top_p)-v(xdut.top_n)') at=307.8n
.meas tran after2  find par('v(xdut.top_p)-v(xdut.top_n)') at=322n
.meas tran before1 find par('v(xdut.top_p)-v(xdut.top_n)') at=362.8n
.meas tran after1  find par('v(xdut.top_p)-v(xdut.top_n)') at=377n
.meas tran before0 find par('v(xdut.top_p)-v(xdut.top_n)') at=417.8n
.meas tran after0  find par('v(xdut.top_p)-v(xdut.top_n)') at=432n
.meas tran before_boundary9 find par('v(xdut.top_p)-v(xdut.top_n)') at=472.8n
.meas tran after_boundary9  find par('v(xdut.top_p)-v(xdut.top_n)') at=487n
.meas tran before_boundary8 find par('v(xdut.top_p)-v(xdut.top_n)') at=527.8n
.meas tran after_boundary8  find par('v(xdut.top_p)-v(xdut.top_n)') at=542n
.meas tran before_boundary7 find par('v(xdut.top_p)-v(xdut.top_n)') at=582.8n
.meas tran after_boundary7  find par('v(xdut.top_p)-v(xdut.top_n)') at=597n
.meas tran null_code0 param='90'
.meas tran null_input0 param='-0.7'
.meas tran null_residue0 find par('v(xdut.top_p)-v(xdut.top_n)') at=652n
.meas tran null_code1 param='241'
.meas tran null_input1 param='-0.45'
.meas tran null_residue1 find par('v(xdut.top_p)-v(xdut.top_n)') at=707n
.meas tran null_code2 param='392'
.meas tran null_input2 param='-0.2'
.meas tran null_residue2 find par('v(xdut.top_p)-v(xdut.top_n)') at=762n
.meas tran null_code3 param='632'
.meas tran null_input3 param='0.2'
.meas tran null_residue3 find par('v(xdut.top_p)-v(xdut.top_n)') at=817n
.meas tran null_code4 param='783'
.meas tran null_input4 param='0.45'
.meas tran null_residue4 find par('v(xdut.top_p)-v(xdut.top_n)') at=872n
.meas tran null_code5 param='934'
.meas tran null_input5 param='0.7'
.meas tran null_residue5 find par('v(xdut.top_p)-v(xdut.top_n)') at=927n
.meas tran before_charge find par('v(xdut.top_p)-v(xdut.top_n)') at=965.8n
.meas tran after_charge  find par('v(xdut.top_p)-v(xdut.top_n)') at=973n
.meas tran top_cap_ff param='2 * charge / (after_charge - before_charge) * 1e15'

.end
