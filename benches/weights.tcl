#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# weights.tcl  Types out the weights bench deck
#----------------------------------------------------------------------

# Every step is read across zero at the top plates, one LSB or one bit
# about zero, because the decisions that set a code boundary are all
# taken there. A step from elsewhere picks up the voltage dependence of
# the switch and preamp capacitance, which is an input distortion and
# not a weight error.

set lsb_in   1.66e-3    ;# V differential, nominal input LSB
set track    25e-9
set hold     30e-9
set edge     60e-12
set frame    [expr {$track + $hold}]
set preset   2e-9       ;# into hold, to a boundary's starting code
set toggle   8e-9       ;# into hold, to the code read
set settle   14e-9      ;# from the toggle to the second reading
set mid      512

#--- Frame plan -------------------------------------------------------

# Each frame: kind and bit, input in V, code from the preset, code from
# the toggle. The array sits at mid code in track and outside these moves.
set frames {}
proc plan {kind vin before after} {
    global frames
    lappend frames [list $kind $vin $before $after]
}

# warm-up, which charges the boot capacitors
plan {warm} 0.0 $mid $mid

# Bits 0 to 6 are set from mid code, so the top plates move from
# +step/2 to -step/2.
foreach bit {6 5 4 3 2 1 0} {
    plan [list single $bit] [expr {pow(2, $bit) * $lsb_in / 2}] $mid [expr {$mid + (1 << $bit)}]
}

# Bits 7 to 9 are read at their code boundaries as a conversion takes
# them. From code 640, 768 or 512 the bit is cleared and every bit below
# set, so the top plates move by one LSB about zero. Their single steps
# would swing the top plates by up to 0.37 V.
foreach {bit code} {9 512 8 768 7 640} {
    plan [list boundary $bit] [expr {($code - $mid - 0.5) * $lsb_in}] $code [expr {$code - 1}]
}

# The input gain and its curvature are read at the null, as a conversion
# ends: the array is set to the code nearest each input and the residue
# read, so the top plates sit near zero. Held alone at +-0.35 V, the top
# plates carry a different load, while the sampled charge does not move.
foreach vin {-0.7 -0.45 -0.2 0.2 0.45 0.7} {
    plan {null} $vin $mid [expr {$mid + round($vin / $lsb_in)}]
}

# A last frame at mid code puts a known charge on each held top plate,
# so the model's kT/C comes from the whole top-plate capacitance: array,
# switches, dummies and preamp, at the corner.
plan {charge} 0.0 $mid $mid
set charge_current 2e-6  ;# A, on for 5 ns, so 10 fC a side
set charge_frame   [expr {[llength $frames] - 1}]
set charge_start   [expr {$charge_frame * $frame + $track + 6e-9}]
set charge_stop    [expr {$charge_start + 5e-9}]

#--- Deck -------------------------------------------------------------

proc t {value} { return [format %.6gn [expr {$value * 1e9}]] }
proc level {code bit} { return [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}] }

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
    set last [expr {$sign * [lindex $frames 0 1] / 2}]
    set points "0 {vcm[format %+.6g $last]}"
    for {set k 1} {$k < [llength $frames]} {incr k} {
        set change [expr {$k * $frame - 2e-9}]
        set next [expr {$sign * [lindex $frames $k 1] / 2}]
        append points "\n+ [t $change] {vcm[format %+.6g $last]} [t [expr {$change + 1e-9}]] {vcm[format %+.6g $next]}"
        set last $next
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
for {set k 0} {$k < [llength $frames]} {incr k} {
    set start [expr {$k * $frame}]
    if {$k > 0} { append points " [t $start] 0 [t [expr {$start + $edge}]] {vdd}" }
    append points "\n+ [t [expr {$start + $track}]] {vdd} [t [expr {$start + $track + $edge}]] 0"
}
puts $out "vtrk   l_trk 0 pwl($points)"
# decide enable as in the converter: off while tracking, on in the hold
set points "0 0"
for {set k 0} {$k < [llength $frames]} {incr k} {
    set start [expr {$k * $frame}]
    append points "\n+ [t [expr {$start + $track}]] 0 [t [expr {$start + $track + $edge}]] {vdd}"
    append points " [t [expr {$start + $frame - $edge}]] {vdd} [t [expr {$start + $frame}]] 0"
}
puts $out "vdec   l_dec 0 pwl($points)"
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set now [level $mid $bit]
    set points "0 $now"
    for {set k 0} {$k < [llength $frames]} {incr k} {
        lassign [lindex $frames $k] label vin before after
        set start [expr {$k * $frame + $track}]
        foreach {time code} [list [expr {$start + $preset}] $before [expr {$start + $toggle}] $after \
                                 [expr {($k + 1) * $frame - 0.5e-9}] $mid] {
            set next [level $code $bit]
            if {$next eq $now} continue
            append points " [t $time] $now [t [expr {$time + $edge}]] $next"
            set now $next
        }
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
puts $out "* frame covers the power-up. A 50 ps step reads every figure within"
puts $out "* 0.001 LSB of a 20 ps one, in half the time."
puts $out ".tran 50p [t [expr {[llength $frames] * $frame}]] uic"
puts $out ""
set diff "par('v(xdut.top_p)-v(xdut.top_n)')"
set nulls 0
for {set k 0} {$k < [llength $frames]} {incr k} {
    lassign [lindex $frames $k] label vin before after
    lassign $label kind bit
    set moved [expr {$k * $frame + $track + $toggle}]
    switch $kind {
        single {
            puts $out ".meas tran before$bit find $diff at=[t [expr {$moved - 0.2e-9}]]"
            puts $out ".meas tran after$bit  find $diff at=[t [expr {$moved + $settle}]]"
        }
        boundary {
            puts $out ".meas tran before_boundary$bit find $diff at=[t [expr {$moved - 0.2e-9}]]"
            puts $out ".meas tran after_boundary$bit  find $diff at=[t [expr {$moved + $settle}]]"
        }
        null {
            puts $out ".meas tran null_code$nulls param='$after'"
            puts $out ".meas tran null_input$nulls param='$vin'"
            puts $out ".meas tran null_residue$nulls find $diff at=[t [expr {$moved + $settle}]]"
            incr nulls
        }
    }
}
puts $out ".meas tran before_charge find $diff at=[t [expr {$charge_start - 0.2e-9}]]"
puts $out ".meas tran after_charge  find $diff at=[t [expr {$charge_stop + 2e-9}]]"
puts $out ".meas tran top_cap_ff param='2 * charge / (after_charge - before_charge) * 1e15'"
puts $out ""
puts $out ".end"
close $out
