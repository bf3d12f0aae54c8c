#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# cdac.tcl  Types out the split capacitor array netlist
#----------------------------------------------------------------------

#--- Unit and sizing inputs ---------------------------------------------

set unit_side   5.4     ;# um, 45 fF unit sets kT/C and matching
set area_ff     1.5     ;# fF/um2 of cap_cmim
set edge_ff     0.04    ;# fF/um of cap_cmim perimeter
set dummies     38      ;# edge ring of the 10 x 10 placement and two spare slots

# Extracted figures of the drawn array in fF, per side, as the array
# bench prints them at tt (signoff sim signoff/cdac.toml array --corner tt)
# on the layout drawn from these same sizes. Extraction adds a fringe
# from each top-plate edge to its own bottom plate, so a unit acts as
# the kit value plus unit_fringe. A cross figure is all the capacitance
# between the two plates of a bridge beside the drawn MIM, that fringe
# included.
set unit_fringe 0.64
set cp1    {p  13.09  n  13.09}
set cp2    {p  11.92  n  11.92}
set cross1 {p   0.78  n   0.78}
set cross2 {p   0.81  n   0.81}

proc cap_ff {side} {
    global area_ff edge_ff
    return [expr {$area_ff * $side * $side + 4.0 * $edge_ff * $side}]
}

# Width and length of a cap_cmim that give a capacitance, on a 10 nm
# grid so that the plate centres stay on the 5 nm layout grid. The
# length may exceed the width by one step, which halves the error.
proc size_for {target} {
    global area_ff edge_ff
    set side [expr {(-4.0 * $edge_ff + sqrt(16.0 * $edge_ff * $edge_ff + 4.0 * $area_ff * $target)) / (2.0 * $area_ff)}]
    set w [expr {floor($side / 0.01) * 0.01}]
    set best {}
    foreach l [list $w [expr {$w + 0.01}]] {
        set error [expr {abs($area_ff * $w * $l + 2.0 * $edge_ff * ($w + $l) - $target)}]
        if {$best eq "" || $error < [lindex $best 0]} { set best [list $error $w $l] }
    }
    return [lrange $best 1 2]
}

proc cap_of {size} {
    global area_ff edge_ff
    lassign $size w l
    return [expr {$area_ff * $w * $l + 2.0 * $edge_ff * ($w + $l)}]
}

#--- Bridges ------------------------------------------------------------

# Cb2 = (7 + Cp2)/7 Cu and Cb1 = (7 + Cp1 + (7 + Cp2)/8)/7 Cu. Coupling
# that lies across a bridge adds to it, so the drawn plate is smaller
# by that amount and the coupling is kept out of Cp1 and Cp2.
set unit_ff [cap_ff $unit_side]
set cu      [expr {$unit_ff + $unit_fringe}]
foreach side {p n} {
    set node1 [dict get $cp1 $side]
    set node2 [dict get $cp2 $side]
    set cb2_ff($side) [expr {(7.0 * $cu + $node2) / 7.0}]
    set cb1_ff($side) [expr {(7.0 * $cu + $node1 + (7.0 * $cu + $node2) / 8.0) / 7.0}]
    set cb1_size($side) [size_for [expr {$cb1_ff($side) - [dict get $cross1 $side]}]]
    set cb2_size($side) [size_for [expr {$cb2_ff($side) - [dict get $cross2 $side]}]]
}

#--- Netlist -------------------------------------------------------------

# bit  top-plate node  units  bottom-plate net
set sections {
    9  top  7  9
    9  top  1  9g
    8  top  4  8
    7  top  2  7
    6  top  1  6
    5  mid  4  5
    4  mid  2  4
    3  mid  1  3
    2  low  4  2
    1  low  2  1
    0  low  1  0
}

set out [open [file join [file dirname [info script]] cdac.spice] w]
puts $out "*----------------------------------------------------------------------"
puts $out "* cdac.spice  Dual-split three-section capacitor array"
puts $out "*----------------------------------------------------------------------"
puts $out "* Typed out by cdac.tcl; edit that script, not this file."
puts $out ""
set ports {}
foreach side {p n} {
    foreach net {9 9g 8 7 6 5 4 3 2 1 0} { lappend ports $side$net }
}
puts $out ".subckt cdac top_p top_n [join $ports] vss"
puts $out "*.PININFO top_p:B top_n:B [join [lmap port $ports {set port $port:I}]] vss:B"
foreach side {p n} {
    puts $out ""
    puts $out "*--- Side $side [string repeat - 56]"
    puts $out ""
    foreach {bit node units net} $sections {
        set plate [expr {$node eq "top" ? "top_$side" : "${node}_$side"}]
        puts $out "* bit $bit, [expr {$units}] of its units on $side$net"
        for {set i 0} {$i < $units} {incr i} {
            puts $out [format "xu%s%s_%d %-6s %-4s cap_cmim w=%.3fu l=%.3fu  ;* unit, %.1f fF" $side $net $i $plate $side$net $unit_side $unit_side $unit_ff]
        }
    }
    puts $out "* bridges, bottom plate toward the section below"
    foreach {bridge upper lower} {1 top mid 2 mid low} {
        set size   [set cb${bridge}_size($side)]
        set target [set cb${bridge}_ff($side)]
        set across [dict get [set cross$bridge] $side]
        lassign $size w l
        puts $out [format "xcb%d%s %s_%s %s_%s cap_cmim w=%.3fu l=%.3fu  ;* %.2f fF drawn, Cb%d %.2f fF less %.2f fF across it" \
            $bridge $side $upper $side $lower $side $w $l [cap_of $size] $bridge $target $across]
    }
}
puts $out ""
puts $out "*--- Dummies [string repeat - 58]"
puts $out ""
for {set i 0} {$i < $dummies} {incr i} {
    puts $out [format "xdummy%d vss vss cap_cmim w=%.3fu l=%.3fu  ;* ring or spare slot, unit size" $i $unit_side $unit_side]
}
puts $out ".ends cdac"
close $out

foreach side {p n} {
    puts [format "side %s: unit %.2f fF, Cb1 %.2f fF (%.2f x %.2f um), Cb2 %.2f fF (%.2f x %.2f um)" \
        $side $unit_ff $cb1_ff($side) {*}$cb1_size($side) $cb2_ff($side) {*}$cb2_size($side)]
}
