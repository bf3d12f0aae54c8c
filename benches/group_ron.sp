espsar tracking group on-resistance
*----------------------------------------------------------------------
* group_ron.sp  On-resistance of a group switch over the input range
*----------------------------------------------------------------------

.include ../cells/buffers.spice

*--- Parameters --------------------------------------------------------

.param lead   = 200n
.param track  = 37.5n
.param tedge  = 0.2n
.param level  = 0.6
.param offset = 10m

.csparam lead   = {lead}
.csparam track  = {track}
.csparam offset = {offset}

*--- Circuit -----------------------------------------------------------

* One long hold charges the boot capacitors through their minimum-size
* chargers, then the read is taken near the end of one track.
vsup   vdd    0      {vdd}
vtrk   trk_src 0     pulse(0 {vdd} {lead} {tedge} {tedge} {track} {2*lead})
rtrk   trk_src l_trk 50
xtrack l_trk trk trk_b trkg trkg_b vdd 0 buffers_track

vin_p  vinp   0      {level}
vin_n  vinn   0      {level}
vgrp   msb_p  vinp   {-offset}
cplate bit6_p 0      50f
cother msb_n  0      50f
cbit6  bit6_n 0      50f
ctop_p top_p  0      0.8p
ctop_n top_n  0      0.8p
xdut   vinp vinn top_p top_n msb_p bit6_p msb_n bit6_n trk trk_b vdd 0 sampler

.tran 0.1n {lead + track} uic

.control
* ron_ohm_N is the on-resistance at an input of N mV
let read = lead + track - 2n
foreach mv 200 300 400 500 600 700 800 900 1000
  let level = $mv/1000
  alter vin_p dc = $&level
  alter vin_n dc = $&level
  run
  meas tran current find i(vgrp) at=$&read
  let ron = offset/abs(current)
  echo ron_ohm_$mv = $&ron
end
.endc

.end
