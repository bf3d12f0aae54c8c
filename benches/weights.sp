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
+ 823n {vcm+0.212065} 824n {vcm+0.105825}
+ 878n {vcm+0.105825} 879n {vcm-0.35}
+ 933n {vcm-0.35} 934n {vcm-0.225}
+ 988n {vcm-0.225} 989n {vcm-0.1}
+ 1043n {vcm-0.1} 1044n {vcm+0.1}
+ 1098n {vcm+0.1} 1099n {vcm+0.225}
+ 1153n {vcm+0.225} 1154n {vcm+0.35}
+ 1208n {vcm+0.35} 1209n {vcm+0})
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
+ 823n {vcm-0.212065} 824n {vcm-0.105825}
+ 878n {vcm-0.105825} 879n {vcm+0.35}
+ 933n {vcm+0.35} 934n {vcm+0.225}
+ 988n {vcm+0.225} 989n {vcm+0.1}
+ 1043n {vcm+0.1} 1044n {vcm-0.1}
+ 1098n {vcm-0.1} 1099n {vcm-0.225}
+ 1153n {vcm-0.225} 1154n {vcm-0.35}
+ 1208n {vcm-0.35} 1209n {vcm+0})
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
+ 960n {vdd} 960.06n 0 990n 0 990.06n {vdd}
+ 1015n {vdd} 1015.06n 0 1045n 0 1045.06n {vdd}
+ 1070n {vdd} 1070.06n 0 1100n 0 1100.06n {vdd}
+ 1125n {vdd} 1125.06n 0 1155n 0 1155.06n {vdd}
+ 1180n {vdd} 1180.06n 0 1210n 0 1210.06n {vdd}
+ 1235n {vdd} 1235.06n 0)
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
+ 960n 0 960.06n {vdd} 989.94n {vdd} 990n 0
+ 1015n 0 1015.06n {vdd} 1044.94n {vdd} 1045n 0
+ 1070n 0 1070.06n {vdd} 1099.94n {vdd} 1100n 0
+ 1125n 0 1125.06n {vdd} 1154.94n {vdd} 1155n 0
+ 1180n 0 1180.06n {vdd} 1209.94n {vdd} 1210n 0
+ 1235n 0 1235.06n {vdd} 1264.94n {vdd} 1265n 0)
* bit 9 is cleared from mid code, every other bit is set
vdac9  l_dac9 0 pwl(0 {vdd} 198n {vdd} 198.06n 0 219.5n 0 219.56n {vdd} 748n {vdd} 748.06n 0 769.5n 0 769.56n {vdd} 913n {vdd} 913.06n 0 934.5n 0 934.56n {vdd} 968n {vdd} 968.06n 0 989.5n 0 989.56n {vdd} 1023n {vdd} 1023.06n 0 1044.5n 0 1044.56n {vdd})
vdac8  l_dac8 0 pwl(0 0 253n 0 253.06n {vdd} 274.5n {vdd} 274.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 797n 0 797.06n {vdd} 803n {vdd} 803.06n 0 1023n 0 1023.06n {vdd} 1044.5n {vdd} 1044.56n 0 1133n 0 1133.06n {vdd} 1154.5n {vdd} 1154.56n 0 1188n 0 1188.06n {vdd} 1209.5n {vdd} 1209.56n 0)
vdac7  l_dac7 0 pwl(0 0 308n 0 308.06n {vdd} 329.5n {vdd} 329.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 852n 0 852.06n {vdd} 858n {vdd} 858.06n 0 968n 0 968.06n {vdd} 989.5n {vdd} 989.56n 0 1023n 0 1023.06n {vdd} 1044.5n {vdd} 1044.56n 0 1188n 0 1188.06n {vdd} 1209.5n {vdd} 1209.56n 0)
vdac6  l_dac6 0 pwl(0 0 363n 0 363.06n {vdd} 384.5n {vdd} 384.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0 968n 0 968.06n {vdd} 989.5n {vdd} 989.56n 0 1078n 0 1078.06n {vdd} 1099.5n {vdd} 1099.56n 0)
vdac5  l_dac5 0 pwl(0 0 418n 0 418.06n {vdd} 439.5n {vdd} 439.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 968n 0 968.06n {vdd} 989.5n {vdd} 989.56n 0 1078n 0 1078.06n {vdd} 1099.5n {vdd} 1099.56n 0 1188n 0 1188.06n {vdd} 1209.5n {vdd} 1209.56n 0)
vdac4  l_dac4 0 pwl(0 0 473n 0 473.06n {vdd} 494.5n {vdd} 494.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0 968n 0 968.06n {vdd} 989.5n {vdd} 989.56n 0 1078n 0 1078.06n {vdd} 1099.5n {vdd} 1099.56n 0)
vdac3  l_dac3 0 pwl(0 0 528n 0 528.06n {vdd} 549.5n {vdd} 549.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0 1023n 0 1023.06n {vdd} 1044.5n {vdd} 1044.56n 0 1078n 0 1078.06n {vdd} 1099.5n {vdd} 1099.56n 0 1133n 0 1133.06n {vdd} 1154.5n {vdd} 1154.56n 0)
vdac2  l_dac2 0 pwl(0 0 583n 0 583.06n {vdd} 604.5n {vdd} 604.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 1133n 0 1133.06n {vdd} 1154.5n {vdd} 1154.56n 0 1188n 0 1188.06n {vdd} 1209.5n {vdd} 1209.56n 0)
vdac1  l_dac1 0 pwl(0 0 638n 0 638.06n {vdd} 659.5n {vdd} 659.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 913n 0 913.06n {vdd} 934.5n {vdd} 934.56n 0 1133n 0 1133.06n {vdd} 1154.5n {vdd} 1154.56n 0 1188n 0 1188.06n {vdd} 1209.5n {vdd} 1209.56n 0)
vdac0  l_dac0 0 pwl(0 0 693n 0 693.06n {vdd} 714.5n {vdd} 714.56n 0 748n 0 748.06n {vdd} 769.5n {vdd} 769.56n 0 803n 0 803.06n {vdd} 824.5n {vdd} 824.56n 0 858n 0 858.06n {vdd} 879.5n {vdd} 879.56n 0 968n 0 968.06n {vdd} 989.5n {vdd} 989.56n 0 1133n 0 1133.06n {vdd} 1154.5n {vdd} 1154.56n 0)

*--- Converter without its logic --------------------------------------

xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec
+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core

*--- Charge probe on the held top plates ------------------------------

iprobe_p 0 xdut.top_p pwl(0 0 1241n 0 1241.06n 2e-6 1246n 2e-6 1246.06n 0)
iprobe_n xdut.top_n 0 pwl(0 0 1241n 0 1241.06n 2e-6 1246n 2e-6 1246.06n 0)
.param charge = 1e-14

*--- Measures ---------------------------------------------------------

* From zero, since the operating point fails at ss_cold. The warm-up
* frame covers the power-up.
.tran 20p 1265n uic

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
.meas tran null_code0 param='90'
.meas tran null_input0 param='-0.7'
.meas tran null_residue0 find par('v(xdut.top_p)-v(xdut.top_n)') at=927n
.meas tran null_code1 param='241'
.meas tran null_input1 param='-0.45'
.meas tran null_residue1 find par('v(xdut.top_p)-v(xdut.top_n)') at=982n
.meas tran null_code2 param='392'
.meas tran null_input2 param='-0.2'
.meas tran null_residue2 find par('v(xdut.top_p)-v(xdut.top_n)') at=1037n
.meas tran null_code3 param='632'
.meas tran null_input3 param='0.2'
.meas tran null_residue3 find par('v(xdut.top_p)-v(xdut.top_n)') at=1092n
.meas tran null_code4 param='783'
.meas tran null_input4 param='0.45'
.meas tran null_residue4 find par('v(xdut.top_p)-v(xdut.top_n)') at=1147n
.meas tran null_code5 param='934'
.meas tran null_input5 param='0.7'
.meas tran null_residue5 find par('v(xdut.top_p)-v(xdut.top_n)') at=1202n
.meas tran before_charge find par('v(xdut.top_p)-v(xdut.top_n)') at=1240.8n
.meas tran after_charge  find par('v(xdut.top_p)-v(xdut.top_n)') at=1248n
.meas tran top_cap_ff param='2 * charge / (after_charge - before_charge) * 1e15'

.end
