*----------------------------------------------------------------------
* cdac_driver.spice  Bottom-plate inverters and tracking switches
*----------------------------------------------------------------------
* Typed out by cdac_driver.tcl; edit that script, not this file.

*--- Tracking unit ----------------------------------------------------

* off while trkg is high, so the plate follows the input through the sampler
.subckt cdac_group plate code trkg trkg_b vrefp vrefn vdd vss
*.PININFO plate:O code:I trkg:I trkg_b:I vrefp:B vrefn:B vdd:B vss:B
xmpe  enp   trkg   vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* twice the unit, in a stack of two
xmp   plate code   enp   vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* twice the unit, in a stack of two
xmn   plate code   enn   vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* twice the unit, in a stack of two
xmne  enn   trkg_b vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* twice the unit, in a stack of two
.ends cdac_group

.subckt cdac_driver dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trkg trkg_b p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 vrefp vrefn vdd vss
*.PININFO dp9:I dp8:I dp7:I dp6:I dp5:I dp4:I dp3:I dp2:I dp1:I dp0:I dn9:I dn8:I dn7:I dn6:I dn5:I dn4:I dn3:I dn2:I dn1:I dn0:I trkg:I trkg_b:I p9:O p9g:O p8:O p7:O p6:O p5:O p4:O p3:O p2:O p1:O p0:O n9:O n9g:O n8:O n7:O n6:O n5:O n4:O n3:O n2:O n1:O n0:O vrefp:B vrefn:B vdd:B vss:B

*--- Side p --------------------------------------------------------

* bit 9, 7 units
xmpp9 p9   dp9  vrefp vdd sg13_lv_pmos w=4.90u l=0.13u ng=1  ;* 0.70 um a unit of 7
xmnp9 p9   dp9  vrefn vss sg13_lv_nmos w=3.29u l=0.13u ng=1  ;* 0.47 um a unit of 7

* bit 9, tracking unit; its input switch is in the sampler
xgroupp9g p9g  dp9  trkg trkg_b vrefp vrefn vdd vss cdac_group

* bit 8, 4 units
xmpp8 p8   dp8  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnp8 p8   dp8  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 7, 2 units
xmpp7 p7   dp7  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnp7 p7   dp7  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 6, tracking unit; its input switch is in the sampler
xgroupp6 p6   dp6  trkg trkg_b vrefp vrefn vdd vss cdac_group

* bit 5, 4 units
xmpp5 p5   dp5  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnp5 p5   dp5  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 4, 2 units
xmpp4 p4   dp4  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnp4 p4   dp4  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 3, 1 units
xmpp3 p3   dp3  vrefp vdd sg13_lv_pmos w=0.70u l=0.13u ng=1  ;* 0.70 um a unit of 1
xmnp3 p3   dp3  vrefn vss sg13_lv_nmos w=0.47u l=0.13u ng=1  ;* 0.47 um a unit of 1

* bit 2, 4 units
xmpp2 p2   dp2  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnp2 p2   dp2  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 1, 2 units
xmpp1 p1   dp1  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnp1 p1   dp1  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 0, 1 units
xmpp0 p0   dp0  vrefp vdd sg13_lv_pmos w=0.70u l=0.13u ng=1  ;* 0.70 um a unit of 1
xmnp0 p0   dp0  vrefn vss sg13_lv_nmos w=0.47u l=0.13u ng=1  ;* 0.47 um a unit of 1

*--- Side n --------------------------------------------------------

* bit 9, 7 units
xmpn9 n9   dn9  vrefp vdd sg13_lv_pmos w=4.90u l=0.13u ng=1  ;* 0.70 um a unit of 7
xmnn9 n9   dn9  vrefn vss sg13_lv_nmos w=3.29u l=0.13u ng=1  ;* 0.47 um a unit of 7

* bit 9, tracking unit; its input switch is in the sampler
xgroupn9g n9g  dn9  trkg trkg_b vrefp vrefn vdd vss cdac_group

* bit 8, 4 units
xmpn8 n8   dn8  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnn8 n8   dn8  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 7, 2 units
xmpn7 n7   dn7  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnn7 n7   dn7  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 6, tracking unit; its input switch is in the sampler
xgroupn6 n6   dn6  trkg trkg_b vrefp vrefn vdd vss cdac_group

* bit 5, 4 units
xmpn5 n5   dn5  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnn5 n5   dn5  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 4, 2 units
xmpn4 n4   dn4  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnn4 n4   dn4  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 3, 1 units
xmpn3 n3   dn3  vrefp vdd sg13_lv_pmos w=0.70u l=0.13u ng=1  ;* 0.70 um a unit of 1
xmnn3 n3   dn3  vrefn vss sg13_lv_nmos w=0.47u l=0.13u ng=1  ;* 0.47 um a unit of 1

* bit 2, 4 units
xmpn2 n2   dn2  vrefp vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* 0.70 um a unit of 4
xmnn2 n2   dn2  vrefn vss sg13_lv_nmos w=1.88u l=0.13u ng=1  ;* 0.47 um a unit of 4

* bit 1, 2 units
xmpn1 n1   dn1  vrefp vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* 0.70 um a unit of 2
xmnn1 n1   dn1  vrefn vss sg13_lv_nmos w=0.94u l=0.13u ng=1  ;* 0.47 um a unit of 2

* bit 0, 1 units
xmpn0 n0   dn0  vrefp vdd sg13_lv_pmos w=0.70u l=0.13u ng=1  ;* 0.70 um a unit of 1
xmnn0 n0   dn0  vrefn vss sg13_lv_nmos w=0.47u l=0.13u ng=1  ;* 0.47 um a unit of 1

*--- Reference decoupling ---------------------------------------------

* 10 pF each, in four plates of 2.5 pF so that each stays a sane MIM size
xdecvrefp0 vrefp vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefp1 vrefp vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefp2 vrefp vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefp3 vrefp vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefn0 vrefn vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefn1 vrefn vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefn2 vrefn vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
xdecvrefn3 vrefn vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF
.ends cdac_driver
