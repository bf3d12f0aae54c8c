*----------------------------------------------------------------------
* buffers.spice  Clock receiver, strobe gate and logic buffers
*----------------------------------------------------------------------
* Typed out by buffers.tcl; edit that script, not this file.

.subckt buffers clk clk_l l_trk l_dec l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 trk trk_b trkg trkg_b en strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss
*.PININFO clk:I clk_l:O l_trk:I l_dec:I l_dac9:I l_dac8:I l_dac7:I l_dac6:I l_dac5:I l_dac4:I l_dac3:I l_dac2:I l_dac1:I l_dac0:I trk:O trk_b:O trkg:O trkg_b:O en:O strobe:O dp9:O dp8:O dp7:O dp6:O dp5:O dp4:O dp3:O dp2:O dp1:O dp0:O dn9:O dn8:O dn7:O dn6:O dn5:O dn4:O dn3:O dn2:O dn1:O dn0:O vdd:B vss:B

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

* dp is the code for the P side, dn the code inverted for the N side.
* Both take two stages, so P and N plates move together and the top
* plates keep their common mode. The pass gate on the N side stands
* for the first inverter of the P side.
xmppa9       pa9      l_dac9   vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa9       pa9      l_dac9   vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1
xmpdp9       dp9      pa9      vdd vdd sg13_lv_pmos w=2.88u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp9       dp9      pa9      vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
xmpna9       na9      l_dac9   vdd vdd sg13_lv_pmos w=2.88u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna9       na9      l_dac9   vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1
xmnpass9     na9      vdd      dn9      vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass9     na9      vss      dn9      vdd sg13_lv_pmos w=1.44u l=0.13u ng=1
xmppa8       pa8      l_dac8   vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa8       pa8      l_dac8   vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1
xmpdp8       dp8      pa8      vdd vdd sg13_lv_pmos w=2.04u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp8       dp8      pa8      vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1
xmpna8       na8      l_dac8   vdd vdd sg13_lv_pmos w=2.04u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna8       na8      l_dac8   vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1
xmnpass8     na8      vdd      dn8      vss sg13_lv_nmos w=0.42u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass8     na8      vss      dn8      vdd sg13_lv_pmos w=1.02u l=0.13u ng=1
xmppa7       pa7      l_dac7   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa7       pa7      l_dac7   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp7       dp7      pa7      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp7       dp7      pa7      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna7       na7      l_dac7   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna7       na7      l_dac7   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass7     na7      vdd      dn7      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass7     na7      vss      dn7      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa6       pa6      l_dac6   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa6       pa6      l_dac6   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp6       dp6      pa6      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp6       dp6      pa6      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna6       na6      l_dac6   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna6       na6      l_dac6   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass6     na6      vdd      dn6      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass6     na6      vss      dn6      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa5       pa5      l_dac5   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa5       pa5      l_dac5   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp5       dp5      pa5      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp5       dp5      pa5      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna5       na5      l_dac5   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna5       na5      l_dac5   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass5     na5      vdd      dn5      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass5     na5      vss      dn5      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa4       pa4      l_dac4   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa4       pa4      l_dac4   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp4       dp4      pa4      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp4       dp4      pa4      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna4       na4      l_dac4   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna4       na4      l_dac4   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass4     na4      vdd      dn4      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass4     na4      vss      dn4      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa3       pa3      l_dac3   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa3       pa3      l_dac3   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp3       dp3      pa3      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp3       dp3      pa3      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna3       na3      l_dac3   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna3       na3      l_dac3   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass3     na3      vdd      dn3      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass3     na3      vss      dn3      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa2       pa2      l_dac2   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa2       pa2      l_dac2   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp2       dp2      pa2      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp2       dp2      pa2      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna2       na2      l_dac2   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna2       na2      l_dac2   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass2     na2      vdd      dn2      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass2     na2      vss      dn2      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa1       pa1      l_dac1   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa1       pa1      l_dac1   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp1       dp1      pa1      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp1       dp1      pa1      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna1       na1      l_dac1   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna1       na1      l_dac1   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass1     na1      vdd      dn1      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass1     na1      vss      dn1      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
xmppa0       pa0      l_dac0   vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1  ;* drives the dp stage at fan-out 3
xmnpa0       pa0      l_dac0   vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1
xmpdp0       dp0      pa0      vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* P driver gates, fan-out 4
xmndp0       dp0      pa0      vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpna0       na0      l_dac0   vdd vdd sg13_lv_pmos w=1.44u l=0.13u ng=1  ;* N driver gates through the pass gate, fan-out 4
xmnna0       na0      l_dac0   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmnpass0     na0      vdd      dn0      vss sg13_lv_nmos w=0.30u l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage
xmppass0     na0      vss      dn0      vdd sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends buffers

*--- Track chain ------------------------------------------------------

.subckt buffers_track l_trk trk trk_b trkg trkg_b vdd vss
*.PININFO l_trk:I trk:O trk_b:O trkg:O trkg_b:O vdd:B vss:B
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
* 0.7 ns (ff_cold) to 1 ns (tt) in long channels, has fallen too.
xmplate1     late_b   trk      vdd vdd sg13_lv_pmos w=0.70u l=1.00u ng=1  ;* long channel for delay
xmnlate1     late_b   trk      vss vss sg13_lv_nmos w=0.30u l=1.00u ng=1
xmplate2     late     late_b   vdd vdd sg13_lv_pmos w=0.70u l=1.00u ng=1  ;* long channel for delay
xmnlate2     late     late_b   vss vss sg13_lv_nmos w=0.30u l=1.00u ng=1
xmpnor1      nor      l_trk    vdd vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* two in series, twice the inverter's width
xmpnor2      trkg_b   late     nor vdd sg13_lv_pmos w=2.80u l=0.13u ng=1
xmnnor1      trkg_b   l_trk    vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ;* four enable gates and trkg's inverter
xmnnor2      trkg_b   late     vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
xmpgrp       trkg     trkg_b   vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=1  ;* four enable gates
xmngrp       trkg     trkg_b   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends buffers_track
