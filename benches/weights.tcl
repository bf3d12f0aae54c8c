#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# weights.tcl  Types out the weights bench deck
#----------------------------------------------------------------------

# Each bit is stepped across zero at the top plates, from +step/2 to
# -step/2, because the decisions that set a code boundary are all taken
# there. A step from elsewhere picks up the voltage dependence of the
# switch and preamp capacitance, which is an input distortion and not
# a weight error.

set lsb_in   1.66e-3    ;# V differential, nominal input LSB
set vdiff    0.4        ;# V, the two gain frames
set track    25e-9
set hold     30e-9
set edge     60e-12
set frame    [expr {$track + $hold}]
set settle   14e-9      ;# from the toggle to the second reading

# A code boundary of the top bits is also stepped as a conversion takes
# it. From code 512, 768 or 640, the bit is cleared and every bit below
# set, so the top plates move by one LSB about zero. The single steps of
# bits 9 to 7 cross 0.1 to 0.4 V and read the voltage dependence of the
# top-plate load into the weight.
set boundaries {9 8 7}

# frame inputs: a warm-up frame that charges the boot capacitors, two for
# gain, bits 9 down to 0, then the boundaries
set inputs [list $vdiff $vdiff [expr {-$vdiff}]]
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set half [expr {pow(2, $bit) * $lsb_in / 2}]
    lappend inputs [expr {$bit == 9 ? -$half : $half}]
}
foreach bit $boundaries {
    set below [expr {$bit == 9 ? 0 : pow(2, $bit)}]
    lappend inputs [expr {($below - 0.5) * $lsb_in}]
}

# The input gain and its curvature are read at the null, as a conversion
# ends: the array is set to the code nearest each input and the residue
# read, so the top plates sit near zero. Held alone at +-0.35 V, the top
# plates read a different gain, because their load capacitance moves
# with voltage while the sampled charge does not.
set null_inputs {-0.7 -0.45 -0.2 0.2 0.45 0.7}
set null_first  [llength $inputs]
foreach vin $null_inputs {
    lappend inputs $vin
    lappend null_codes [expr {512 + round($vin / $lsb_in)}]
}

# A last frame at mid code puts a known charge on each held top plate,
# so the model's kT/C comes from the whole top-plate capacitance: array,
# switches, dummies and preamp, at the corner.
set charge_frame [llength $inputs]
lappend inputs 0
set charge_current 2e-6  ;# A, on for 5 ns, so 10 fC a side
set charge_start   [expr {$charge_frame * $frame + $track + 6e-9}]
set charge_stop    [expr {$charge_start + 5e-9}]

proc t {value} { return [format %.6gn [expr {$value * 1e9}]] }

set out [open [file join [file dirname [info script]] weights.sp] w]
puts $out "espsar weights bench"
puts $out "*----------------------------------------------------------------------"
puts $out "* weights.sp  Input gain and bit steps at the top plates"
puts $out "*----------------------------------------------------------------------"
puts $out "* Typed out by weights.tcl; edit that script, not this file."
puts $out ""
puts $out ".include ../cells/espsar.spice"
puts $out ""
puts $out "*--- Parameters [string repeat - 56]"
puts $out ""
puts $out ".param vcm  = 0.6"
puts $out ".param edge = [t $edge]"
puts $out ""
puts $out "*--- Supplies and references [string repeat - 43]"
puts $out ""
puts $out ".include board.spice"
puts $out ""
puts $out "*--- Input, 100 ohm per side, one level a frame [string repeat - 23]"
puts $out ""
foreach {side sign} {p 1 n -1} {
    set points "0 {vcm[format %+.6g [expr {$sign * [lindex $inputs 0] / 2}]]}"
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set change [expr {$k * $frame - 2e-9}]
        set before [expr {$sign * [lindex $inputs [expr {$k - 1}]] / 2}]
        set after [expr {$sign * [lindex $inputs $k] / 2}]
        append points "\n+ [t $change] {vcm[format %+.6g $before]} [t [expr {$change + 1e-9}]] {vcm[format %+.6g $after]}"
    }
    puts $out "vin$side   in${side}_s 0 pwl($points)"
}
puts $out "rinp   inp_s vinp 100"
puts $out "rinn   inn_s vinn 100"
puts $out ""
puts $out "*--- Clock held high, so the strobe stays low [string repeat - 25]"
puts $out ""
puts $out "vclk   clk_s 0 {vdd}"
puts $out "rclk   clk_s clk 50"
puts $out ""
puts $out "*--- Logic outputs [string repeat - 52]"
puts $out ""
set points "0 {vdd}"
for {set k 0} {$k < [llength $inputs]} {incr k} {
    set start [expr {$k * $frame}]
    if {$k > 0} { append points " [t $start] 0 [t [expr {$start + $edge}]] {vdd}" }
    append points "\n+ [t [expr {$start + $track}]] {vdd} [t [expr {$start + $track + $edge}]] 0"
}
puts $out "vtrk   l_trk 0 pwl($points)"
# decide enable as in the converter: off while tracking, on in the hold
set points "0 0"
for {set k 0} {$k < [llength $inputs]} {incr k} {
    set start [expr {$k * $frame}]
    append points "\n+ [t [expr {$start + $track}]] 0 [t [expr {$start + $track + $edge}]] {vdd}"
    append points " [t [expr {$start + $frame - $edge}]] {vdd} [t [expr {$start + $frame}]] 0"
}
puts $out "vdec   l_dec 0 pwl($points)"
puts $out "* bit 9 is cleared from mid code, every other bit is set"
proc level {high} { return [expr {$high ? "{vdd}" : "0"}] }
proc move {points time from to} {
    global edge
    upvar $points text
    append text " [t $time] [level $from] [t [expr {$time + $edge}]] [level $to]"
}
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set rest [expr {$bit == 9}]
    set k [expr {12 - $bit}]
    set toggle [expr {$k * $frame + $track + 8e-9}]
    set back [expr {($k + 1) * $frame - 0.5e-9}]
    set points "0 [level $rest]"
    move points $toggle $rest [expr {!$rest}]
    move points $back [expr {!$rest}] $rest
    foreach boundary $boundaries {
        set k [expr {13 + 9 - $boundary}]
        set preset [expr {$k * $frame + $track + 2e-9}]
        set toggle [expr {$k * $frame + $track + 8e-9}]
        set back [expr {($k + 1) * $frame - 0.5e-9}]
        if {$bit == $boundary && $bit != 9} {
            move points $preset 0 1
            move points $toggle 1 0
        } elseif {$bit == $boundary || $bit < $boundary} {
            move points $toggle $rest [expr {!$rest}]
            move points $back [expr {!$rest}] $rest
        }
    }
    for {set n 0} {$n < [llength $null_codes]} {incr n} {
        set level [expr {([lindex $null_codes $n] >> $bit) & 1}]
        if {$level == $rest} continue
        set k [expr {$null_first + $n}]
        move points [expr {$k * $frame + $track + 8e-9}] $rest $level
        move points [expr {($k + 1) * $frame - 0.5e-9}] $level $rest
    }
    puts $out "vdac$bit  l_dac$bit 0 pwl($points)"
}
puts $out ""
puts $out "*--- Converter without its logic [string repeat - 38]"
puts $out ""
puts $out "xdut   vinp vinn vrefp vrefn clk clk_l l_trk l_dec"
puts $out "+      l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 cmp vdd 0 espsar_core"
puts $out ""
puts $out "*--- Charge probe on the held top plates [string repeat - 30]"
puts $out ""
set points "0 0 [t $charge_start] 0 [t [expr {$charge_start + $edge}]] $charge_current"
append points " [t $charge_stop] $charge_current [t [expr {$charge_stop + $edge}]] 0"
puts $out "iprobe_p 0 xdut.top_p pwl($points)"
puts $out "iprobe_n xdut.top_n 0 pwl($points)"
puts $out ".param charge = [format %.4g [expr {$charge_current * ($charge_stop - $charge_start)}]]"
puts $out ""
puts $out "*--- Measures [string repeat - 57]"
puts $out ""
puts $out "* From zero, since the operating point fails at ss_cold. The warm-up"
puts $out "* frame covers the power-up."
puts $out ".tran 20p [t [expr {[llength $inputs] * $frame}]] uic"
puts $out ""
set diff "par('v(xdut.top_p)-v(xdut.top_n)')"
puts $out ".meas tran held_pos find $diff at=[t [expr {$frame + $track + 10e-9}]]"
puts $out ".meas tran held_neg find $diff at=[t [expr {2 * $frame + $track + 10e-9}]]"
puts $out ".meas tran cm_held  find par('(v(xdut.top_p)+v(xdut.top_n))/2') at=[t [expr {$frame + $track + 10e-9}]]"
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set k [expr {12 - $bit}]
    set toggle [expr {$k * $frame + $track + 8e-9}]
    puts $out ".meas tran before$bit find $diff at=[t [expr {$toggle - 0.2e-9}]]"
    puts $out ".meas tran after$bit  find $diff at=[t [expr {$toggle + $settle}]]"
}
foreach bit $boundaries {
    set k [expr {13 + 9 - $bit}]
    set toggle [expr {$k * $frame + $track + 8e-9}]
    puts $out ".meas tran before_boundary$bit find $diff at=[t [expr {$toggle - 0.2e-9}]]"
    puts $out ".meas tran after_boundary$bit  find $diff at=[t [expr {$toggle + $settle}]]"
}
for {set n 0} {$n < [llength $null_codes]} {incr n} {
    set k [expr {$null_first + $n}]
    puts $out ".meas tran null_code$n param='[lindex $null_codes $n]'"
    puts $out ".meas tran null_input$n param='[lindex $null_inputs $n]'"
    puts $out ".meas tran null_residue$n find $diff at=[t [expr {$k * $frame + $track + 8e-9 + $settle}]]"
}
puts $out ".meas tran before_charge find $diff at=[t [expr {$charge_start - 0.2e-9}]]"
puts $out ".meas tran after_charge  find $diff at=[t [expr {$charge_stop + 2e-9}]]"
puts $out ".meas tran top_cap_ff param='2 * charge / (after_charge - before_charge) * 1e15'"
puts $out ""
puts $out ".end"
close $out
