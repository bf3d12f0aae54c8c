espsar comparator bench
*----------------------------------------------------------------------
* comparator.sp  Delay, offset and gain at one corner
*----------------------------------------------------------------------

.param tclk = 12.5n
.param vos  = 0
.param amp  = 0

*--- Supply -----------------------------------------------------------

vsupply vdd      0        {vdd}

*--- Top plates -------------------------------------------------------

* Each top plate floats on its own 0.77 pF, as in the converter, so
* kickback stays on it. The hold resistor sets only the DC level.
xcap_p   top_p    bottom_p cap_cmim w=22.6u l=22.6u
xcap_n   top_n    bottom_n cap_cmim w=22.6u l=22.6u
rhold_p  top_p    hold_p   100meg
rhold_n  top_n    hold_n   100meg
vhold_p  hold_p   0        {0.6 + vos/2}
vhold_n  hold_n   0        {0.6 - vos/2}

* Bottom plates step at the DAC time of every cycle, so that odd
* cycles lie above the threshold and even cycles below it.
vstep_p  drive_p  0        pulse(0.6 {0.6 + amp} {3*tclk + 1.3n} 0.2n 0.2n {tclk - 0.2n} {2*tclk})
vstep_n  drive_n  0        pulse(0.6 {0.6 - amp} {3*tclk + 1.3n} 0.2n 0.2n {tclk - 0.2n} {2*tclk})
rdrive_p drive_p  bottom_p 100
rdrive_n drive_n  bottom_n 100

*--- Enable and strobe ------------------------------------------------

* en is high in cycles 3 to 12 of each 16-cycle frame, and the strobe
* train is gated by it, so the strobe fires only in decide cycles.
ven      en_src   0        pulse(0 {vdd} {3*tclk + 1.3n} 0.1n 0.1n {10*tclk - 0.1n} {16*tclk})
vtrain   train    0        pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/2 - 0.1n} {tclk})
bstrobe  strobe_src 0      v = v(train) * v(en_src) / {vdd}
ren      en_src   en       200
rstrobe  strobe_src strobe 200

*--- Device under test ------------------------------------------------

xdut     top_p top_n en strobe cmp cmp_b vdd 0 comparator

* Flip-flop D input of the logic and its route
cload_p  cmp      0        4f
cload_n  cmp_b    0        4f

*--- Measurement ------------------------------------------------------

.control
let tclk    = 12.5e-9
let t_read  = 13*tclk - 0.1e-9
let t_top   = 12.5*tclk - 0.05e-9
let step    = 0.00095    $ 5 % under 1 mV, for the offset search residue and kickback

* Vectors made before the first analysis sit in the constant plot and
* outlive every reset, so all that crosses a reset is declared here.
let vhalf   = 0
let x       = 0
let x_lo    = -0.032
let x_hi    = 0.032
let x_mid   = 0
let x_base  = 0
let ok_lo   = 0
let ok_hi   = 0
let top_lo  = 0
let top_hi  = 0
let offset  = 0
let trial   = 0

*--- Offset search ----------------------------------------------------

* Each trial holds one DC input through a whole decide phase and reads
* the tenth decision.
while trial < 14
  if trial = 0
    let x = x_lo
  else
    if trial = 1
      let x = x_hi
    else
      let x = (x_lo + x_hi)/2
    end
  end
  alterparam vos = $&x
  reset
  save v(top_p) v(top_n) v(cmp) v(vdd)
  tran 20p $&t_read
  let vhalf = v(vdd)[0]/2
  meas tran cmp_read find v(cmp) at=$&t_read
  meas tran top_p_read find v(top_p) at=$&t_top
  meas tran top_n_read find v(top_n) at=$&t_top
  if cmp_read > vhalf
    let x_hi   = x
    let top_hi = top_p_read - top_n_read
    if trial = 1
      let ok_hi = 1
    end
  else
    let x_lo   = x
    let top_lo = top_p_read - top_n_read
    if trial = 0
      let ok_lo = 1
    end
  end
  let trial = trial + 1
end

if ok_lo * ok_hi = 0
  echo "error: offset outside the search range of 32 mV"
  quit 1
end
let offset = (top_hi + top_lo)/2
let x_mid  = (x_lo + x_hi)/2
let x_base = x_mid - step

*--- Alternating decisions --------------------------------------------

* Two frames at the converter timing. The input lies 1 mV below the
* offset and then 2 step a above it by turns, where a is the top-plate
* share of a bottom-plate step and is under 1, so both overdrives stay
* within 1 mV. Every decision follows one of the other sign, and the
* first of each frame comes 5 ns after en.
alterparam vos = $&x_base
let amp_value = step
alterparam amp = $&amp_value
reset
save v(top_p) v(top_n) v(cmp) v(strobe) v(vdd) v(xdut.amp_p) v(xdut.amp_n) v(xdut.tail) i(vsupply) @n.xdut.xtail.nsg13_lv_nmos[ids]
tran 20p 400n

let delay_rise = 0
let delay_fall = 0
let errors     = 0
let overdrive  = 1
let overdrive_max = 0
let n = 1
while n <= 20
  if n <= 10
    let cycle = n + 2
  else
    let cycle = n + 8
  end
  let t_s  = (cycle + 0.5)*tclk - 0.05e-9
  let t_r  = (cycle + 1)*tclk - 0.1e-9
  let half = floor((n + 1)/2)
  meas tran top_p_s find v(top_p) at=$&t_s
  meas tran top_n_s find v(top_n) at=$&t_s
  meas tran cmp_r find v(cmp) at=$&t_r
  let drive = top_p_s - top_n_s - offset
  if abs(drive) < overdrive
    let overdrive = abs(drive)
  end
  if abs(drive) > overdrive_max
    let overdrive_max = abs(drive)
  end
  if n - 2*floor(n/2) = 1
    if cmp_r < vhalf
      let errors = errors + 1
    end
    meas tran delay trig v(strobe) val=$&vhalf rise=$&n targ v(cmp) val=$&vhalf rise=$&half
    if delay > delay_rise
      let delay_rise = delay
    end
  else
    if cmp_r > vhalf
      let errors = errors + 1
    end
    meas tran delay trig v(strobe) val=$&vhalf rise=$&n targ v(cmp) val=$&vhalf fall=$&half
    if delay > delay_fall
      let delay_fall = delay
    end
  end
  let n = n + 1
end

if errors > 0
  echo "error: decisions of the wrong sign"
  quit 1
end

*--- Preamp gain and time constant ------------------------------------

* Cycle 9 lies above the threshold and cycle 10 below it. The input
* steps down 1.3 ns into cycle 10, and the time constant is taken from
* the settling error 0.6 ns and 1.1 ns after that step.
let t_9  = 9.5*tclk - 0.05e-9
let t_10 = 10.5*tclk - 0.05e-9
let t_1  = 10*tclk + 1.9e-9
let t_2  = 10*tclk + 2.4e-9
let amp_diff = v(xdut.amp_p) - v(xdut.amp_n)
let top_diff = v(top_p) - v(top_n)
meas tran amp_9 find amp_diff at=$&t_9
meas tran amp_10 find amp_diff at=$&t_10
meas tran top_9 find top_diff at=$&t_9
meas tran top_10 find top_diff at=$&t_10
meas tran amp_1 find amp_diff at=$&t_1
meas tran amp_2 find amp_diff at=$&t_2
let gain   = (amp_9 - amp_10)/(top_9 - top_10)
let tau_ns = 0.5/ln((amp_1 - amp_10)/(amp_2 - amp_10))

*--- Tail and supply current ------------------------------------------

* Supply current is averaged over the second frame, on from 5 ns after
* en until the last decision, and off from 3 ns after en falls.
let t_on_from  = 9*tclk + 3e-9
let t_on_to    = 9*tclk + 6e-9
let t_f_from   = 16*tclk
let t_f_to     = 32*tclk
let t_en_from  = 19*tclk + 6.3e-9
let t_en_to    = 29*tclk
let t_off_from = 29*tclk + 4.3e-9
let idd = -i(vsupply)
meas tran tail avg @n.xdut.xtail.nsg13_lv_nmos[ids] from=$&t_on_from to=$&t_on_to
let amp_cm = (v(xdut.amp_p) + v(xdut.amp_n))/2
meas tran amp_cm_v avg amp_cm from=$&t_on_from to=$&t_on_to
meas tran tail_v avg v(xdut.tail) from=$&t_on_from to=$&t_on_to
meas tran idd_on avg idd from=$&t_en_from to=$&t_en_to
meas tran idd_off avg idd from=$&t_off_from to=$&t_f_to
meas tran idd_frame avg idd from=$&t_f_from to=$&t_f_to

let delay_ns      = 1e9*delay_rise
if delay_fall > delay_rise
  let delay_ns    = 1e9*delay_fall
end
let delay_rise_ns = 1e9*delay_rise
let delay_fall_ns = 1e9*delay_fall
let offset_mv     = 1e3*offset
let overdrive_mv  = 1e3*overdrive
let overdrive_max_mv = 1e3*overdrive_max
let tail_ua       = 1e6*tail
let idd_on_ua     = 1e6*idd_on
let idd_off_ua    = 1e6*idd_off
let power_uw      = 1e6*idd_frame*v(vdd)[0]
print delay_ns delay_rise_ns delay_fall_ns offset_mv overdrive_mv overdrive_max_mv gain tau_ns tail_ua tail_v amp_cm_v idd_on_ua idd_off_ua power_uw
.endc

.end
