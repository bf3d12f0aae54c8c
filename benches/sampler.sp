espsar sampler bench
*----------------------------------------------------------------------
* sampler.sp  Gain, offset and distortion of the sampler
*----------------------------------------------------------------------

*--- Parameters --------------------------------------------------------

.param fbit    = 80e6
.param tbit    = {1/fbit}
.param frame   = {16*tbit}
.param track   = {3*tbit}
.param tread   = {tbit/2}
.param lead    = 100n
.param frames  = 64
.param fin     = {1973/(4096*frame)}   $ bin 1973 of a 4096-point record
.param vcm     = 0.6
.param vpeak   = 0.4
.param tedge   = 0.2n
.param tstep   = 0.25n
.param tstop   = {lead + (frames + 1)*frame}
.param settle  = {lead/2}

.csparam frame  = {frame}
.csparam track  = {track}
.csparam tread  = {tread}
.csparam lead   = {lead}
.csparam frames = {frames}
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam settle = {settle}

*--- Supply ------------------------------------------------------------

vsup   vdd    0      {vdd}

*--- Input -------------------------------------------------------------

* Each side from 100 ohm, as the board drives the IP
vsrc_p src_p  0      sin({vcm} {vpeak}  {fin})
vsrc_n src_n  0      sin({vcm} {-vpeak} {fin})
rsrc_p src_p  vinp   100
rsrc_n src_n  vinn   100

*--- References --------------------------------------------------------

vrefp_src refp_src 0 1.0
vrefn_src refn_src 0 0.2
rrefp  refp_src refp_l 25
rrefn  refn_src refn_l 25
lrefp  refp_l   vrefp  1n
lrefn  refn_l   vrefn  1n
cdecp  vrefp    0      10p
cdecn  vrefn    0      10p

*--- Track clock -------------------------------------------------------

* trk is high in cycles 0 to 2 of every frame, after one lead-in hold
vtrk   trk_src 0     pulse(0 {vdd} {lead} {tedge} {tedge} {track - tedge} {frame})
rtrk   trk_src l_trk 50

xmptrk1 trk_b  l_trk  vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
xmntrk1 trk_b  l_trk  0   0   sg13_lv_nmos w=1.00u l=0.13u ng=1
xmptrk2 trk    trk_b  vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1
xmntrk2 trk    trk_b  0   0   sg13_lv_nmos w=1.00u l=0.13u ng=1

*--- Device under test -------------------------------------------------

xdut   vinp vinn top_p top_n trk trk_b vdd 0 sampler

*--- Load --------------------------------------------------------------

* mid code: P side MSB units on vrefn, the rest on vrefp, N side the complement
xdac   top_p top_n
+      vrefn vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+      vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+      0 cdac

* Comparator held off, as in track. Enabled, its input pair takes a gate
* charge that depends on the held differential, which no decision sees,
* because every decision is taken with the top plates near the common
* mode. What the preamplifier adds to the converter's distortion is in
* the ramp bench.
ven    en     0      0
vstrb  strobe 0      0
xcmp   top_p top_n en strobe cmp cmp_b vdd 0 comparator

*--- Analysis ----------------------------------------------------------

.save v(src_p) v(src_n) v(vinp) v(vinn) v(top_p) v(top_n) v(vdd) v(trk) v(trk_b)
+     v(xdut.gate_p) v(xdut.gate_n) v(xdut.boot_p) v(xdut.boot_n)
+     v(xdut.base_p) v(xdut.base_n) v(xdut.ctl_p)  v(xdut.ctl_n)
+     v(xdut.mid_p)  v(xdut.mid_n)  v(xdut.pull_p) v(xdut.pull_n)
+     v(xdut.late_b) v(xdut.trk_b_rc) v(xdut.trk_rc) v(xdut.boot_supply)

* The run starts from zero with uic. In hold the top plates and the
* array's bridge nodes connect to nothing but capacitors and off devices,
* so they have no operating point and ngspice only reached one through its
* transient fallback. From zero they hold no charge, which is their ideal
* state, and the 100 ns hold before the first track charges the boot
* capacitors and settles every other node. The first frame is not scored.
.tran {tstep} {tstop} uic

.control
run

*--- Device stress -----------------------------------------------------

* Every pair of terminals of every bootstrap device, from the end of the
* power-up on. Gate to ground is left out: it is the switch's gate to
* bulk, and the same node pair is the gate to bulk of xmin and xmfollow
* and the drain to bulk of xmoff1. gate_bulk_v prints it.
let window = time ge settle
let trk = v(trk)
let trkb = v(trk_b)
let supply = v(vdd)
let late = v(xdut.late_b)
let delayed = v(xdut.trk_b_rc)
let armed = v(xdut.trk_rc)
let charge = v(xdut.boot_supply)
let boost = 0
let clock = 0
let other = 0
let lowest = 0
foreach side p n
  let vin = v(vin$side)
  let other_in = v(vinp) + v(vinn) - vin
  let top = v(top_$side)
  let gate = v(xdut.gate_$side)
  let boot = v(xdut.boot_$side)
  let base = v(xdut.base_$side)
  let ctl = v(xdut.ctl_$side)
  let mid = v(xdut.mid_$side)
  let pull = v(xdut.pull_$side)

  * boosted nodes: switch, xmin, xmtop, xmfollow, xmchg, xmoff1, boot capacitor
  let boost = max(boost, vecmax(window*abs(gate - top)))
  let boost = max(boost, vecmax(window*abs(gate - vin)))
  let boost = max(boost, vecmax(window*abs(gate - base)))
  let boost = max(boost, vecmax(window*abs(gate - ctl)))
  let boost = max(boost, vecmax(window*abs(gate - boot)))
  let boost = max(boost, vecmax(window*abs(gate - supply)))
  let boost = max(boost, vecmax(window*abs(gate - mid)))
  let boost = max(boost, vecmax(window*abs(gate - charge)))
  let boost = max(boost, vecmax(window*abs(boot - ctl)))
  let boost = max(boost, vecmax(window*abs(boot - charge)))
  let boost = max(boost, vecmax(window*abs(boot - base)))

  * clock pins: xmpre, xmkick, xmup, xmctl, xmoff2, xmrest, xmkeep, xmdrop
  let clock = max(clock, vecmax(window*abs(trk - ctl)))
  let clock = max(clock, vecmax(window*abs(trk - base)))
  let clock = max(clock, vecmax(window*abs(trk - mid)))
  let clock = max(clock, vecmax(window*abs(trkb - ctl)))
  let clock = max(clock, vecmax(window*abs(trkb - base)))
  let clock = max(clock, vecmax(window*abs(trkb - mid)))
  let clock = max(clock, vecmax(window*abs(trkb - pull)))

  * the rest: switch, dummy, xmin, xmpre, xmkick, xmfollow, xmctl, xmoff1, xmarm, xmoff2, xmrest, xmkeep, xmbase
  let other = max(other, vecmax(window*abs(top - vin)))
  let other = max(other, vecmax(window*abs(top)))
  let other = max(other, vecmax(window*abs(vin)))
  let other = max(other, vecmax(window*abs(other_in - top)))
  let other = max(other, vecmax(window*abs(other_in)))
  let other = max(other, vecmax(window*abs(base - vin)))
  let other = max(other, vecmax(window*abs(base)))
  let other = max(other, vecmax(window*abs(base - late)))
  let other = max(other, vecmax(window*abs(ctl - base)))
  let other = max(other, vecmax(window*abs(ctl)))
  let other = max(other, vecmax(window*abs(ctl - delayed)))
  let other = max(other, vecmax(window*abs(ctl - charge)))
  let other = max(other, vecmax(window*abs(mid - supply)))
  let other = max(other, vecmax(window*abs(mid)))
  let other = max(other, vecmax(window*abs(mid - armed)))
  let other = max(other, vecmax(window*abs(mid - pull)))
  let other = max(other, vecmax(window*abs(mid - delayed)))
  let other = max(other, vecmax(window*abs(mid - charge)))
  let other = max(other, vecmax(window*abs(pull)))
  let other = max(other, vecmax(window*abs(pull - armed)))

  let lowest = min(lowest, vecmin(window*ctl))
  let lowest = min(lowest, vecmin(window*base))
  let lowest = min(lowest, vecmin(window*mid))
  let lowest = min(lowest, vecmin(window*gate))
end

* shared: pin loads, delay filters, boot supply, xmctl, xmrest, xmkeep
let clock = max(clock, vecmax(window*abs(trk)))
let clock = max(clock, vecmax(window*abs(trk - supply)))
let clock = max(clock, vecmax(window*abs(trk - trkb)))
let clock = max(clock, vecmax(window*abs(trk - delayed)))
let clock = max(clock, vecmax(window*abs(trk - armed)))
let clock = max(clock, vecmax(window*abs(trk - charge)))
let clock = max(clock, vecmax(window*abs(trkb)))
let clock = max(clock, vecmax(window*abs(trkb - delayed)))
let clock = max(clock, vecmax(window*abs(trkb - late)))
let clock = max(clock, vecmax(window*abs(trkb - charge)))
let other = max(other, vecmax(window*abs(delayed)))
let other = max(other, vecmax(window*abs(delayed - charge)))
let other = max(other, vecmax(window*abs(armed)))
let other = max(other, vecmax(window*abs(late)))
let other = max(other, vecmax(window*abs(charge)))
let other = max(other, vecmax(window*abs(charge - supply)))
let other = max(other, vecmax(window*abs(supply)))
let lowest = min(lowest, vecmin(window*trk))
let lowest = min(lowest, vecmin(window*trkb))
let lowest = min(lowest, vecmin(window*late))
let lowest = min(lowest, vecmin(window*delayed))
let lowest = min(lowest, vecmin(window*armed))

let stress = max(boost, max(clock, other))
let gate_bulk = max(vecmax(v(xdut.gate_p)), vecmax(v(xdut.gate_n)))
echo stress_v = $&stress
echo stress_boost_v = $&boost
echo stress_clock_v = $&clock
echo stress_rest_v = $&other
echo gate_bulk_v = $&gate_bulk
echo node_min_v = $&lowest

*--- Held samples ------------------------------------------------------

* The track clock repeats exactly every frame, so one hold edge, the last
* one, gives its delay after the source edge for every sample. It is read
* before linearize, whose grid is coarser than the edge.
let half = v(vdd)[0]/2
let edge = lead + frames*frame + track
meas tran trk_delay trig at=$&edge targ v(trk) val=$&half fall=1 td=$&edge
set clock_delay = "$&trk_delay"

linearize v(src_p) v(src_n) v(top_p) v(top_n) v(vinp) v(vinn) v(xdut.gate_p) v(xdut.gate_n)
let held_time  = vector(frames)
let held_diff  = vector(frames)
let held_cm    = vector(frames)
let input_diff = vector(frames)
let vgs_min = 10
let k = 0
while k < frames
  let sample = lead + (k + 1)*frame + track
  let index = floor(sample/tstep + 0.5)
  let read = floor((sample + tread)/tstep + 0.5)
  let late = floor((sample - 1n)/tstep + 0.5)
  let held_time[k] = time[index]
  let held_diff[k] = v(top_p)[read] - v(top_n)[read]
  let held_cm[k] = (v(top_p)[read] + v(top_n)[read])/2
  let input_diff[k] = v(src_p)[index] - v(src_n)[index]
  let vgs_min = min(vgs_min, v(xdut.gate_p)[late] - v(vinp)[late])
  let vgs_min = min(vgs_min, v(xdut.gate_n)[late] - v(vinn)[late])
  let k = k + 1
end
echo vgs_min_v = $&vgs_min

let clock_delay = held_time*0 + $clock_delay

setscale held_time
set wr_singlescale
let tone = held_time*0 + fin
wrdata sampler_held.txt held_diff held_cm input_diff tone
wrdata sampler_clock.txt clock_delay
.endc

.end
