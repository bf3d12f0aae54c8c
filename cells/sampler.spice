*----------------------------------------------------------------------
* sampler.spice  Bootstrapped top-plate sampler with cross-coupled dummies
*----------------------------------------------------------------------

.subckt sampler vinp vinn top_p top_n p9g p6 n9g n6 trk trk_b vdd vss
*.PININFO vinp:I vinn:I top_p:B top_n:B p9g:B p6:B n9g:B n6:B trk:I trk_b:I vdd:B vss:B

*--- Delayed clocks ----------------------------------------------------

xrdelay     trk_b  trk_b_rc vss  rppd w=0.5u l=40u b=0                  ;* 21 kohm, trk_b_rc crosses mid-rail 0.4 to 0.6 ns after trk_b
xcdelay     trk_b_rc vss  cap_cmim w=3.0u l=3.0u                        ;* 14 fF, with the xmrest gates and ctl loads
xrlate      trk_b  late_b   vss  rppd w=0.5u l=40u b=0                  ;* 21 kohm, late_b holds the bases for 1.0 to 1.5 ns of track
xclate      late_b vss    cap_cmim w=5.0u l=5.0u                        ;* 38 fF, swamps the drain coupling of both xmbase
xrtrk       trk    trk_rc   vss  rppd w=0.5u l=120u b=0                 ;* 62 kohm, trk_rc stays above mid-rail 0.7 to 1.2 ns into hold
xctrk       trk_rc vss    cap_cmim w=3.0u l=3.0u                        ;* 14 fF, with the xmarm gates
cwire_delay trk_b_rc vss 1f   ;* to both xmrest and ctl pull-ups
cwire_late  late_b   vss 1f   ;* to both bottom-plate switches
cwire_arm   trk_rc   vss 1f   ;* to both xmarm

*--- Side p ------------------------------------------------------------

* In hold xmrest_p rests gate_p and mid_p on trk, above ground. At track
* start trk rises while xmrest_p is still on, so both are lifted before it
* lets go, and xmkeep_p then parks mid_p on trk. The fast pull-down through
* xmarm_p and xmoff2_p is armed only for the first ns of hold, so the
* falling trk_b at track start does not kick mid_p below ground.

* At track start the group plates float from the moment their inverters
* let go until gate_p turns their switches on, and the top plates, already
* moving to the new input, kick them up to 0.3 V past it. The capacitors
* hold that kick well under 1.32 V.

* switch and dummy
xmsw_p     top_p  gate_p vinp   vss    sg13_lv_nmos w=5.0u l=0.13u ng=2  ;* minimum length for Ron, two fingers to halve gate resistance
xmdum_p    vinn   vss    top_p  vss    sg13_lv_nmos w=5.0u l=0.13u ng=2  ;* copies the switch Cds from vinn, so feedthrough is common mode

* tracking group, on the switch's gate and source, so it opens with the top plate
xmgrp9_p   p9g    gate_p vinp   vss    sg13_lv_nmos w=1.0u l=0.13u       ;* 45 fF unit, 1.2 to 2 kohm at ss_cold; wider costs sampler_drive
xmgrp6_p   p6     gate_p vinp   vss    sg13_lv_nmos w=1.0u l=0.13u       ;* as xmgrp9_p
xcgrp9_p   p9g    vss    cap_cmim w=3.7u l=3.7u                          ;* 21 fF, see below
xcgrp6_p   p6     vss    cap_cmim w=3.7u l=3.7u                          ;* as xcgrp9_p

* boot capacitor
xcboot_p   boot_p base_p cap_cmim w=11.5u l=11.5u                        ;* 200 fF, keeps Vgs above 0.9 V against about 30 fF on gate_p

* track path
xmin_p     base_p gate_p vinp   vss    sg13_lv_nmos w=0.3u l=1.0u        ;* slower than the top plate, so gate_p - top_p stays under vdd at turn-on
xmtop_p    gate_p ctl_p  boot_p boot_p sg13_lv_pmos w=3.0u l=0.13u       ;* gate_p follows boot_p down while xmdrop_p drops base_p
xmpre_p    ctl_p  trk_b  base_p ctl_p  sg13_lv_pmos w=0.5u l=0.13u       ;* pulls ctl_p down before trk rises, well on ctl_p since base_p dips below ground
xmkick_p   ctl_p  trk    base_p vss    sg13_lv_nmos w=0.3u l=0.13u       ;* starts xmtop_p while base_p is still at ground, no faster than xmbase_p can sink
xmfollow_p ctl_p  gate_p base_p vss    sg13_lv_nmos w=0.5u l=0.13u       ;* keeps ctl_p on base_p above vdd - Vth

* hold path
xmchg_p    vdd    gate_p boot_p boot_p sg13_lv_pmos w=0.15u l=0.13u      ;* minimum, 162 ns to recharge
xmup_p     trk_b  trk_b  ctl_p  vss    sg13_lv_nmos w=0.3u l=0.13u       ;* lifts ctl_p off base_p as the hold starts
xmctl_p    ctl_p  trk    trk_b_rc vdd  sg13_lv_pmos w=0.3u l=0.26u      ;* holds xmtop_p off at trk_b's level, weak against xmkick_p while trk rises
xmoff1_p   gate_p vdd    mid_p  vss    sg13_lv_nmos w=2.0u l=0.13u       ;* cascode, keeps boosted gate_p off the devices below
xmarm_p    mid_p  trk_rc pull_p vss    sg13_lv_nmos w=2.0u l=0.13u       ;* with xmoff2_p acts as one 1 um device, as fast as THD needs
xmoff2_p   pull_p trk_b  vss    vss    sg13_lv_nmos w=2.0u l=0.13u       ;* as xmarm_p
xmrest_p   mid_p  trk_b_rc trk  vss    sg13_lv_nmos w=1.0u l=0.13u       ;* holds gate_p on trk in hold against the kicks of ctl_p and trk_b
xmkeep_p   mid_p  trk_b  trk    vdd    sg13_lv_pmos w=0.15u l=0.13u      ;* minimum, parks mid_p on trk in track, larger kicks it past vdd at hold start
xmbase_p   base_p late_b vss    vss    sg13_lv_nmos w=8.0u l=0.13u       ;* sinks the gate charging current with base_p within 20 mV of ground
xmdrop_p   base_p trk_b  vss    vss    sg13_lv_nmos w=3.0u l=0.13u       ;* drops gate_p by vinp ahead of mid_p, slow enough for gate_p to follow

cwire_gate_p  gate_p vss 3f   ;* gate route from the bootstrap to both switches and the group
cwire_grp9_p  p9g    vss 2f   ;* group plate lines from the array to the sampler
cwire_grp6_p  p6     vss 2f
cwire_boot_p  boot_p vss 1f   ;* boot capacitor top plate to xmtop_p and xmchg_p
cwire_top_p   top_p  vss 3f   ;* switch and dummy to the array top-plate trunk
cwire_in_p    vinp   vss 3f   ;* input pin to switch, dummy and xmin_p

*--- Side n ------------------------------------------------------------

xmsw_n     top_n  gate_n vinn   vss    sg13_lv_nmos w=5.0u l=0.13u ng=2  ;* mirror of side p
xmdum_n    vinp   vss    top_n  vss    sg13_lv_nmos w=5.0u l=0.13u ng=2

xmgrp9_n   n9g    gate_n vinn   vss    sg13_lv_nmos w=1.0u l=0.13u
xmgrp6_n   n6     gate_n vinn   vss    sg13_lv_nmos w=1.0u l=0.13u
xcgrp9_n   n9g    vss    cap_cmim w=3.7u l=3.7u
xcgrp6_n   n6     vss    cap_cmim w=3.7u l=3.7u

xcboot_n   boot_n base_n cap_cmim w=11.5u l=11.5u

xmin_n     base_n gate_n vinn   vss    sg13_lv_nmos w=0.3u l=1.0u
xmtop_n    gate_n ctl_n  boot_n boot_n sg13_lv_pmos w=3.0u l=0.13u
xmpre_n    ctl_n  trk_b  base_n ctl_n  sg13_lv_pmos w=0.5u l=0.13u
xmkick_n   ctl_n  trk    base_n vss    sg13_lv_nmos w=0.3u l=0.13u
xmfollow_n ctl_n  gate_n base_n vss    sg13_lv_nmos w=0.5u l=0.13u

xmchg_n    vdd    gate_n boot_n boot_n sg13_lv_pmos w=0.15u l=0.13u
xmup_n     trk_b  trk_b  ctl_n  vss    sg13_lv_nmos w=0.3u l=0.13u
xmctl_n    ctl_n  trk    trk_b_rc vdd  sg13_lv_pmos w=0.3u l=0.26u
xmoff1_n   gate_n vdd    mid_n  vss    sg13_lv_nmos w=2.0u l=0.13u
xmarm_n    mid_n  trk_rc pull_n vss    sg13_lv_nmos w=2.0u l=0.13u
xmoff2_n   pull_n trk_b  vss    vss    sg13_lv_nmos w=2.0u l=0.13u
xmrest_n   mid_n  trk_b_rc trk  vss    sg13_lv_nmos w=1.0u l=0.13u
xmkeep_n   mid_n  trk_b  trk    vdd    sg13_lv_pmos w=0.15u l=0.13u
xmbase_n   base_n late_b vss    vss    sg13_lv_nmos w=8.0u l=0.13u
xmdrop_n   base_n trk_b  vss    vss    sg13_lv_nmos w=3.0u l=0.13u

cwire_gate_n  gate_n vss 3f   ;* as side p
cwire_grp9_n  n9g    vss 2f   ;* as side p
cwire_grp6_n  n6     vss 2f
cwire_boot_n  boot_n vss 1f   ;* as side p
cwire_top_n   top_n  vss 3f   ;* as side p
cwire_in_n    vinn   vss 3f   ;* as side p

.ends sampler
