espsar sampler bench
*----------------------------------------------------------------------
* sampler.sp  Distortion, aperture and stress of the front end
*----------------------------------------------------------------------

* The track chain and the tracking units are subcircuits inside the
* buffers and cdac_driver files, which the deck takes in whole.
.include ../cells/buffers.spice
.include ../cells/cdac_driver.spice

*--- Parameters --------------------------------------------------------

.param fbit    = 80e6
.param tbit    = {1/fbit}
.param frame   = {16*tbit}
.param track   = {3*tbit}
.param tread   = {tbit/2}
.param lead    = 100n
.param frames  = 32                        $ the shortest record the harmonic fit takes, for CI time
.param fin     = {1973/(4096*frame)}   $ bin 1973 of a 4096-point record
.param vcm     = 0.6
.param vpeak   = 0.4
.param tedge   = 0.2n
.param tstep   = 0.25n
.param tstop   = {lead + (frames + 1)*frame}
.param settle  = {lead/2}
.param edges   = 3n
.param vlimit  = 1.32

.csparam frame  = {frame}
.csparam track  = {track}
.csparam tread  = {tread}
.csparam lead   = {lead}
.csparam frames = {frames}
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam settle = {settle}
.csparam edges  = {edges}
.csparam vlimit = {vlimit}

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

xtrack l_trk trk trk_b trkg trkg_b vdd 0 buffers_track

*--- Device under test -------------------------------------------------

xdut   vinp vinn top_p top_n msb_p bit6_p msb_n bit6_n trk trk_b vdd 0 sampler

*--- Load --------------------------------------------------------------

* Mid code: P side MSB units on vrefn, the rest on vrefp, N side the
* complement. The tracking units have their own drivers, as in the
* converter, and the other bottom plates sit on the references.
xgrpp9 msb_p  vdd trkg trkg_b vrefp vrefn vdd 0 cdac_group
xgrpp6 bit6_p 0   trkg trkg_b vrefp vrefn vdd 0 cdac_group
xgrpn9 msb_n  0   trkg trkg_b vrefp vrefn vdd 0 cdac_group
xgrpn6 bit6_n vdd trkg trkg_b vrefp vrefn vdd 0 cdac_group

xdac   top_p top_n
+      vrefn msb_p vrefp vrefp bit6_p vrefp vrefp vrefp vrefp vrefp vrefp
+      vrefp msb_n vrefn vrefn bit6_n vrefn vrefn vrefn vrefn vrefn vrefn
+      0 cdac

* Comparator held off, as in track. Enabled, its input pair takes a gate
* charge that depends on the held differential, which no decision sees,
* because every decision is taken with the top plates near the common
* mode. What the preamplifier adds to the converter's distortion is in
* the ramp bench.
ven    en     0      0
vstrb  strobe 0      0
xcmp   top_p top_n en strobe cmp cmp_b vdd 0 comparator

*--- Stress reference --------------------------------------------------

* A kit inverter at fan-out 4 on the same edge. Its overshoot past the
* rails is what any CMOS stage here shows without static current.
xrefin  ref_in  l_trk  vdd 0 sg13g2_inv_1
xref    ref     ref_in vdd 0 sg13g2_inv_1
xrefld1 ref_ld1 ref    vdd 0 sg13g2_inv_1
xrefld2 ref_ld2 ref    vdd 0 sg13g2_inv_1
xrefld3 ref_ld3 ref    vdd 0 sg13g2_inv_1
xrefld4 ref_ld4 ref    vdd 0 sg13g2_inv_1

*--- Analysis ----------------------------------------------------------

.save v(src_p) v(src_n) v(vinp) v(vinn) v(top_p) v(top_n) v(vdd) v(trk) v(trk_b)
+     v(trkg) v(trkg_b) v(msb_p) v(bit6_p) v(msb_n) v(bit6_n) v(ref)
+     v(xdut.gate_p) v(xdut.gate_n) v(xdut.boot_p) v(xdut.boot_n)
+     v(xdut.base_p) v(xdut.base_n) v(xdut.ctl_p)  v(xdut.ctl_n)
+     v(xdut.mid_p)  v(xdut.mid_n)  v(xdut.pull_p) v(xdut.pull_n)
+     v(xdut.late_b) v(xdut.trk_b_rc) v(xdut.trk_rc)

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

* worst holds, at every instant, the largest voltage across two terminals
* of a bootstrap device. The boosted gate to ground is left out: it is the
* gate to bulk of the switches, xmin and xmfollow and the drain to bulk of
* xmoff1, whose oxide sees only the gate to channel voltage. Those rows
* follow below.
let window = time ge settle
let phase = time - lead - frame*floor((time - lead)/frame)
let edge = ((phase lt edges) + (phase ge track)*(phase lt track + edges)) gt 0
let held = window*(1 - edge)
let trk = v(trk)
let trkb = v(trk_b)
let supply = v(vdd)
let late = v(xdut.late_b)
let delayed = v(xdut.trk_b_rc)
let armed = v(xdut.trk_rc)
let worst = 0*time
let channel = 0*time - 10
let cascode_track = 0
let cascode_hold = 0
let parked = 10
let lowest = 0
let tracking = (trk gt supply/2)*window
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
  let msb = v(msb_$side)
  let bit6 = v(bit6_$side)

  * boosted nodes: switch, group, xmin, xmtop, xmfollow, xmchg, xmoff1, boot capacitor
  foreach pair gate-top gate-vin gate-base gate-ctl gate-boot gate-supply gate-mid gate-msb gate-bit6 boot-ctl boot-supply boot-base
    let pair = abs($pair)
    let worst = (worst + pair + abs(worst - pair))/2
  end

  * clock pins: xmpre, xmkick, xmup, xmctl, xmoff2, xmrest, xmkeep, xmdrop
  foreach pair trk-ctl trk-base trk-mid trkb-ctl trkb-base trkb-mid trkb-pull
    let pair = abs($pair)
    let worst = (worst + pair + abs(worst - pair))/2
  end

  * the rest: switch, dummy, group, xmin, xmpre, xmkick, xmfollow, xmctl, xmoff1, xmarm, xmoff2, xmrest, xmkeep, xmbase
  foreach pair top-vin top vin other_in-top other_in msb-vin msb bit6-vin bit6 base-vin base base-late ctl-base ctl ctl-delayed ctl-supply mid-supply mid mid-armed mid-pull mid-delayed pull pull-armed
    let pair = abs($pair)
    let worst = (worst + pair + abs(worst - pair))/2
  end

  * gate to channel of the devices on the boosted gate, against the lower
  * of source and drain: switch, group, xmin, xmfollow
  let pair = gate - (top + vin - abs(top - vin))/2
  let channel = (channel + pair + abs(channel - pair))/2
  let pair = gate - (msb + vin - abs(msb - vin))/2
  let channel = (channel + pair + abs(channel - pair))/2
  let pair = gate - (bit6 + vin - abs(bit6 - vin))/2
  let channel = (channel + pair + abs(channel - pair))/2
  let pair = gate - (base + vin - abs(base - vin))/2
  let channel = (channel + pair + abs(channel - pair))/2
  let pair = gate - (ctl + base - abs(ctl - base))/2
  let channel = (channel + pair + abs(channel - pair))/2

  * the cascode's gate to drain held in each phase, and its source in
  * track, which xmkeep parks on trk; its edges count in worst
  let cascode_track = max(cascode_track, vecmax(held*tracking*abs(supply - gate)))
  let cascode_hold = max(cascode_hold, vecmax(held*(1 - tracking)*abs(supply - gate)))
  let parked = min(parked, vecmin(held*tracking*mid + (1 - held*tracking)*supply))

  let lowest = min(lowest, vecmin(window*ctl))
  let lowest = min(lowest, vecmin(window*base))
  let lowest = min(lowest, vecmin(window*mid))
  let lowest = min(lowest, vecmin(window*gate))
end

* shared: delay filters, xmctl, xmrest, xmkeep
foreach pair trk trk-supply trk-trkb trk-delayed trk-armed trkb trkb-delayed trkb-late trkb-supply delayed delayed-supply armed late supply
  let pair = abs($pair)
  let worst = (worst + pair + abs(worst - pair))/2
end
let lowest = min(lowest, vecmin(window*trk))
let lowest = min(lowest, vecmin(window*trkb))
let lowest = min(lowest, vecmin(window*late))
let lowest = min(lowest, vecmin(window*delayed))
let lowest = min(lowest, vecmin(window*armed))

* The reference's overshoot, past either rail
let reference = max(vecmax(window*(v(ref) - supply)), vecmax(window*(-v(ref))))
let stress = vecmax(held*worst)
let peak = vecmax(window*worst)
let excursion = peak - vlimit - reference
let spent = integ(window*(worst gt vlimit))
let gate_bulk = max(vecmax(v(xdut.gate_p)), vecmax(v(xdut.gate_n)))
let boosted = vecmax(window*channel)

* Time during which a group switch may conduct while an enable of its
* reference inverter is on. The switch is taken as off below 0.4 V on its
* gate, 0.2 V above the lowest input, and the enables as off above
* vrefp - 0.2 V on trkg and below vrefn + 0.2 V on trkg_b.
let boosted_on = ((v(xdut.gate_p) gt 0.4) + (v(xdut.gate_n) gt 0.4)) gt 0
let enabled = ((v(trkg) lt 0.8) + (v(trkg_b) gt 0.4)) gt 0
let overlap = integ(window*boosted_on*enabled)
let overlap_ps = overlap[length(overlap) - 1]*1e12
echo stress_v = $&stress
echo stress_peak_v = $&peak
echo reference_overshoot_v = $&reference
echo stress_excursion_v = $&excursion
echo boosted_channel_v = $&boosted
echo cascode_track_v = $&cascode_track
echo cascode_hold_v = $&cascode_hold
echo cascode_source_track_v = $&parked
echo gate_bulk_v = $&gate_bulk
echo node_min_v = $&lowest
echo group_overlap_ps = $&overlap_ps

*--- Held samples ------------------------------------------------------

* The track clock repeats exactly every frame, so one hold edge, the last
* one, gives its delay after the source edge for every sample. It is read
* before linearize, whose grid is coarser than the edge.
let half = v(vdd)[0]/2
let edge = lead + frames*frame + track
meas tran trk_delay trig at=$&edge targ v(trk) val=$&half fall=1 td=$&edge
set clock_delay = "$&trk_delay"

linearize v(src_p) v(src_n) v(top_p) v(top_n) v(vinp) v(vinn) v(xdut.gate_p) v(xdut.gate_n) spent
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

* longest time above the limit in any edge window, from the first track on
let stress_time = 0
let k = 0
while k le frames
  foreach start 0 $&track
    let from = floor((lead + k*frame + $start)/tstep + 0.5)
    let to = floor((lead + k*frame + $start + edges)/tstep + 0.5)
    let stress_time = max(stress_time, spent[to] - spent[from])
  end
  let k = k + 1
end
let stress_time_ps = stress_time*1e12
echo stress_time_ps = $&stress_time_ps

let clock_delay = held_time*0 + $clock_delay

setscale held_time
set wr_singlescale
let tone = held_time*0 + fin
wrdata sampler_held.txt held_diff held_cm input_diff tone
wrdata sampler_clock.txt clock_delay
.endc

.end
