*----------------------------------------------------------------------
* buffers.spice  Clock receiver, strobe gate and logic buffers
*----------------------------------------------------------------------
* Typed out by buffers.tcl; edit that script, not this file.

.subckt buffers clk clk_l l_trk l_dec l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 trk trk_b trkg trkg_b en strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

*--- Clock receiver ---------------------------------------------------

xmpclk1      clk_b    clk      vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1  ;* input 3 fF from the 50 ohm pad source
xmnclk1      clk_b    clk      vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xmpclk2      clk_l    clk_b    vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=1  ;* drives the logic clock tree
xmnclk2      clk_l    clk_b    vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1
cwire_clk  clk_l  vss 30f  ;* clock tree input and route

*--- Decide enable and strobe gate ------------------------------------

xmpdec1      dec_b    l_dec    vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1  ;* one logic load, drives dec2 at fan-out 3
xmndec1      dec_b    l_dec    vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xmpdec2      en       dec_b    vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=1  ;* preamp and bias gates, about 15 fF
xmndec2      en       dec_b    vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1
* strobe is high while clk is low in a decide cycle
xmpnd1     strobe_b clk_b    vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xmpnd2     strobe_b en       vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1
xmnnd1     strobe_b clk_b    nand vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xmnnd2     nand     en       vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xmpstr       strobe   strobe_b vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=1  ;* latch tail and precharge gates
xmnstr       strobe   strobe_b vss vss sg13_lv_nmos w=2.00u l=0.13u ng=1
cwire_str  strobe  vss 5f  ;* route to the latch

*--- Track ------------------------------------------------------------

xtrack     l_trk trk trk_b trkg trkg_b vdd vss buffers_track

*--- DAC bits ---------------------------------------------------------

* dn is the code inverted for the N side, dp the code for the P side
xmpdn9       dn9      l_dac9   vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn9       dn9      l_dac9   vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1
xmpdp9       dp9      dn9      vdd vdd sg13_lv_pmos w=3.60u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp9       dp9      dn9      vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1
xmpdn8       dn8      l_dac8   vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn8       dn8      l_dac8   vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1
xmpdp8       dp8      dn8      vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp8       dp8      dn8      vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1
xmpdn7       dn7      l_dac7   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn7       dn7      l_dac7   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp7       dp7      dn7      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp7       dp7      dn7      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn6       dn6      l_dac6   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn6       dn6      l_dac6   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp6       dp6      dn6      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp6       dp6      dn6      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn5       dn5      l_dac5   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn5       dn5      l_dac5   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp5       dp5      dn5      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp5       dp5      dn5      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn4       dn4      l_dac4   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn4       dn4      l_dac4   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp4       dp4      dn4      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp4       dp4      dn4      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn3       dn3      l_dac3   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn3       dn3      l_dac3   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp3       dp3      dn3      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp3       dp3      dn3      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn2       dn2      l_dac2   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn2       dn2      l_dac2   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp2       dp2      dn2      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp2       dp2      dn2      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn1       dn1      l_dac1   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn1       dn1      l_dac1   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp1       dp1      dn1      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp1       dp1      dn1      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdn0       dn0      l_dac0   vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* N driver gates and the dp stage, fan-out 4
xmndn0       dn0      l_dac0   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpdp0       dp0      dn0      vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp0       dp0      dn0      vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends buffers

*--- Track chain ------------------------------------------------------

.subckt buffers_track l_trk trk trk_b trkg trkg_b vdd vss
xmplead1     lead_b   l_trk    vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1  ;* one logic load beside the group NOR
xmnlead1     lead_b   l_trk    vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xmplead2     lead     lead_b   vdd vdd sg13_lv_pmos w=0.70u l=0.26u ng=1  ;* holds the sampler two stages behind the group enables, slow edge for trk1
xmnlead2     lead     lead_b   vss vss sg13_lv_nmos w=0.30u l=0.26u ng=1
xmptrk1      trk_b    lead     vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1  ;* bootstrap off-path gates and trk2
xmntrk1      trk_b    lead     vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xmptrk2      trk      trk_b    vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1  ;* bootstrap clock inputs on both sides
xmntrk2      trk      trk_b    vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1

* trk drives little, so trk2 alone kicks it 40 mV past the rail as trk_b
* rises. The load brings the kick to that of a kit inverter at fan-out 4.
xctrk       trk      vss cap_cmim w=3.6u l=3.6u  ;* 20 fF

* The group's inverters must be off before the boosted gates rise, and
* stay off until they have fallen. trkg rises from l_trk two stages ahead
* of trk_b, which starts the bootstrap, and falls only after trk, delayed
* by about 0.4 ns in long channels, has fallen too.
xmplate1     late_b   trk      vdd vdd sg13_lv_pmos w=0.70u l=0.50u ng=1  ;* long channel for delay
xmnlate1     late_b   trk      vss vss sg13_lv_nmos w=0.30u l=0.50u ng=1
xmplate2     late     late_b   vdd vdd sg13_lv_pmos w=0.70u l=0.50u ng=1  ;* long channel for delay
xmnlate2     late     late_b   vss vss sg13_lv_nmos w=0.30u l=0.50u ng=1
xmpnor1      nor      l_trk    vdd vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* two in series, twice the inverter's width
xmpnor2      trkg_b   late     nor vdd sg13_lv_pmos w=2.80u l=0.13u ng=1
xmnnor1      trkg_b   l_trk    vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ;* four enable gates and trkg's inverter
xmnnor2      trkg_b   late     vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpgrp       trkg     trkg_b   vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* four enable gates
xmngrp       trkg     trkg_b   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends buffers_track
