*----------------------------------------------------------------------
* comparator.spice  Preamplifier, StrongARM latch and SR latch
*----------------------------------------------------------------------

.subckt comparator top_p top_n en strobe cmp cmp_b vdd vss
*.PININFO top_p:I top_n:I en:I strobe:I cmp:O cmp_b:O vdd:B vss:B

*--- Enable -----------------------------------------------------------

xen_p    en_b     en       vdd      vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* drives three small gates
xen_n    en_b     en       vss      vss      sg13_lv_nmos w=0.5u  l=0.13u ng=1  ;* drives three small gates

*--- Bias -------------------------------------------------------------

* The cascode gate is a diode above the tail node, so the input pair keeps
* its vds when vth falls at ff and 85 C. The mirror diode sits under a copy
* of that diode, which holds its drain near the tail voltage, so the mirror
* ratio stays close to 10 when the tail leaves saturation at ss_cold.
xbias_sw bias_top en_b     vdd      vdd      sg13_lv_pmos w=2.0u  l=0.13u ng=1  ;* 11 mV drop at 11 uA
xrbias_a bias_top bias     vss      rppd     w=0.5u  l=290u b=0                 ;* 580 squares, 5.4 uA at tt
xbias_c  bias     vcas     bias_x   vss      sg13_lv_nmos w=0.5u  l=1.5u  ng=1  ;* copy of xcas_d, drops vcas to near the tail voltage
xbias_d  bias_x   bias     vss      vss      sg13_lv_nmos w=2.0u  l=0.26u ng=1  ;* mirror unit, 1 of 10
xbias_off bias    en_b     vss      vss      sg13_lv_nmos w=0.5u  l=0.13u ng=1  ;* holds the tail off
xrbias_b bias_top vcas     vss      rppd     w=0.5u  l=150u b=0                 ;* 300 squares, 5.7 uA at tt
xcas_d   vcas     vcas     tail     vss      sg13_lv_nmos w=0.5u  l=1.5u  ng=1  ;* dense, so the input pair keeps 0.13 V of vds
cwire_bias bias   vss      2f                                                    ;* bias line to the tail
cwire_vcas vcas   vss      2f                                                    ;* diode to both cascode gates

*--- Preamplifier -----------------------------------------------------

xtail    tail     bias     vss      vss      sg13_lv_nmos w=20u   l=0.26u ng=10 ;* 10 units, weak inversion for 0.1 V headroom
xin_p    cas_n    top_p    tail     vss      sg13_lv_nmos w=10u   l=0.22u ng=5  ;* vth falls with length, 0.22 um keeps the tail 0.1 V at ss_cold
xin_n    cas_p    top_n    tail     vss      sg13_lv_nmos w=10u   l=0.22u ng=5  ;* vth falls with length, 0.22 um keeps the tail 0.1 V at ss_cold
xcas_p   amp_n    vcas     cas_n    vss      sg13_lv_nmos w=8.0u  l=0.26u ng=4  ;* removes the gds limit on gain and the Miller part of the input load
xcas_n   amp_p    vcas     cas_p    vss      sg13_lv_nmos w=8.0u  l=0.26u ng=4  ;* removes the gds limit on gain and the Miller part of the input load
xload_p  vdd      amp_p    vss      rppd     w=0.5u  l=40u  b=0                 ;* 21 kohm, output common mode near 0.7 V at tt
xload_n  vdd      amp_n    vss      rppd     w=0.5u  l=40u  b=0                 ;* 21 kohm, output common mode near 0.7 V at tt
xcap_amp amp_p    amp_n    cap_cmim w=1.15u l=1.15u                         ;* least MIM the rules allow (1.14 um, 1.3 um2), 2.2 fF
cwire_amp_p amp_p vss      3f                                                    ;* preamp to latch route
cwire_amp_n amp_n vss      3f                                                    ;* preamp to latch route

*--- StrongARM latch --------------------------------------------------

xarm_tail arm_tail strobe  vss      vss      sg13_lv_nmos w=2.0u  l=0.13u ng=2  ;* sets the regeneration current
xarm_in_p arm_dn   amp_p   arm_tail vss      sg13_lv_nmos w=2.0u  l=0.13u ng=2  ;* latch offset over preamp gain
xarm_in_n arm_dp   amp_n   arm_tail vss      sg13_lv_nmos w=2.0u  l=0.13u ng=2  ;* latch offset over preamp gain
xarm_nn  arm_out_n arm_out_p arm_dn vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* regeneration
xarm_np  arm_out_p arm_out_n arm_dp vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* regeneration
xarm_pn  arm_out_n arm_out_p vdd    vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* regeneration
xarm_pp  arm_out_p arm_out_n vdd    vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* regeneration
xrst_on  arm_out_n strobe  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* reset within the half period
xrst_op  arm_out_p strobe  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* reset within the half period
xrst_dn  arm_dn    strobe  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* clears memory of the last decision
xrst_dp  arm_dp    strobe  vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* clears memory of the last decision
cwire_arm_n arm_out_n vss  1f                                                    ;* latch to SR latch
cwire_arm_p arm_out_p vss  1f                                                    ;* latch to SR latch

*--- SR latch ---------------------------------------------------------

* cmp_b takes en as a third input, so en low clears cmp. The logic has
* read bit 0 at the edge that starts cycle 13, before en falls. The cmp
* gate carries the same third pair, tied on, because any difference in
* the load of arm_out_p and arm_out_n shows as offset.
xsr_pa   cmp      arm_out_n vdd     vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsr_pb   cmp      cmp_b    vdd      vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsr_na   cmp      cmp_b    sr_mid_p vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* feedback input next to the output
xsr_nb   sr_mid_p arm_out_n sr_low_p vss     sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsr_pc   cmp      vdd      vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* matches the clear device of cmp_b
xsr_nc   sr_low_p vdd      vss      vss      sg13_lv_nmos w=1.5u  l=0.13u ng=1  ;* matches the clear device of cmp_b
xsrb_pa  cmp_b    arm_out_p vdd     vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsrb_pb  cmp_b    cmp      vdd      vdd      sg13_lv_pmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsrb_pc  cmp_b    en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u ng=1  ;* clear only, not timed
xsrb_na  cmp_b    cmp      sr_mid_n vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* feedback input next to the output
xsrb_nb  sr_mid_n arm_out_p sr_low_n vss     sg13_lv_nmos w=1.0u  l=0.13u ng=1  ;* standard-cell strength
xsrb_nc  sr_low_n en       vss      vss      sg13_lv_nmos w=1.5u  l=0.13u ng=1  ;* wider to offset the third device
cwire_cmp   cmp   vss      1f                                                    ;* cross-coupling route
cwire_cmp_b cmp_b vss      1f                                                    ;* cross-coupling route

.ends comparator
