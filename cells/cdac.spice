*----------------------------------------------------------------------
* cdac.spice  Dual-split three-section capacitor array
*----------------------------------------------------------------------
* Typed out by cdac.tcl; edit that script, not this file.

.subckt cdac top_p top_n p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 vss
*.PININFO top_p:B top_n:B p9:I p9g:I p8:I p7:I p6:I p5:I p4:I p3:I p2:I p1:I p0:I n9:I n9g:I n8:I n7:I n6:I n5:I n4:I n3:I n2:I n1:I n0:I vss:B

*--- Side p --------------------------------------------------------

* bit 9, 7 of its units on p9
xup9_0 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_1 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_2 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_3 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_4 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_5 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup9_6 top_p  p9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 9, 1 of its units on p9g
xup9g_0 top_p  p9g  cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 8, 4 of its units on p8
xup8_0 top_p  p8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup8_1 top_p  p8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup8_2 top_p  p8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup8_3 top_p  p8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 7, 2 of its units on p7
xup7_0 top_p  p7   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup7_1 top_p  p7   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 6, 1 of its units on p6
xup6_0 top_p  p6   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 5, 4 of its units on p5
xup5_0 mid_p  p5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup5_1 mid_p  p5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup5_2 mid_p  p5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup5_3 mid_p  p5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 4, 2 of its units on p4
xup4_0 mid_p  p4   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup4_1 mid_p  p4   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 3, 1 of its units on p3
xup3_0 mid_p  p3   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 2, 4 of its units on p2
xup2_0 low_p  p2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup2_1 low_p  p2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup2_2 low_p  p2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup2_3 low_p  p2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 1, 2 of its units on p1
xup1_0 low_p  p1   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xup1_1 low_p  p1   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 0, 1 of its units on p0
xup0_0 low_p  p0   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bridges, bottom plate toward the section below
xcb1p top_p mid_p cap_cmim w=5.840u l=5.850u  ;* 52.18 fF drawn, Cb1 52.98 fF less 0.78 fF across it
xcb2p mid_p low_p cap_cmim w=5.490u l=5.500u  ;* 46.17 fF drawn, Cb2 46.95 fF less 0.81 fF across it

*--- Side n --------------------------------------------------------

* bit 9, 7 of its units on n9
xun9_0 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_1 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_2 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_3 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_4 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_5 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun9_6 top_n  n9   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 9, 1 of its units on n9g
xun9g_0 top_n  n9g  cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 8, 4 of its units on n8
xun8_0 top_n  n8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun8_1 top_n  n8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun8_2 top_n  n8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun8_3 top_n  n8   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 7, 2 of its units on n7
xun7_0 top_n  n7   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun7_1 top_n  n7   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 6, 1 of its units on n6
xun6_0 top_n  n6   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 5, 4 of its units on n5
xun5_0 mid_n  n5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun5_1 mid_n  n5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun5_2 mid_n  n5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun5_3 mid_n  n5   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 4, 2 of its units on n4
xun4_0 mid_n  n4   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun4_1 mid_n  n4   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 3, 1 of its units on n3
xun3_0 mid_n  n3   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 2, 4 of its units on n2
xun2_0 low_n  n2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun2_1 low_n  n2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun2_2 low_n  n2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun2_3 low_n  n2   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 1, 2 of its units on n1
xun1_0 low_n  n1   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
xun1_1 low_n  n1   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bit 0, 1 of its units on n0
xun0_0 low_n  n0   cap_cmim w=5.400u l=5.400u  ;* unit, 44.6 fF
* bridges, bottom plate toward the section below
xcb1n top_n mid_n cap_cmim w=5.840u l=5.850u  ;* 52.18 fF drawn, Cb1 52.98 fF less 0.78 fF across it
xcb2n mid_n low_n cap_cmim w=5.490u l=5.500u  ;* 46.17 fF drawn, Cb2 46.95 fF less 0.81 fF across it

*--- Dummies ----------------------------------------------------------

xdummy0 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy1 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy2 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy3 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy4 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy5 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy6 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy7 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy8 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy9 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy10 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy11 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy12 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy13 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy14 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy15 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy16 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy17 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy18 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy19 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy20 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy21 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy22 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy23 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy24 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy25 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy26 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy27 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy28 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy29 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy30 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy31 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy32 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy33 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy34 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy35 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy36 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
xdummy37 vss vss cap_cmim w=5.400u l=5.400u  ;* ring or spare slot, unit size
.ends cdac
