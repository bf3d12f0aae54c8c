#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# cdac_driver.tcl  Types out the bottom-plate driver netlist
#----------------------------------------------------------------------

#--- Sizes ---------------------------------------------------------------

# Per unit capacitor driven. The drawn array spaces its bottom-plate lines
# so that neighbours couple by at most 14 fF, and the MSB's seven units
# get 3.29/4.90 um.
#
# The NMOS pulls a plate down to vrefn from its source at 0.2 V, with its
# body on vss, while the PMOS has 1.0 V of drive from vrefp at any supply.
# At 0.45 of the PMOS width the N plates fell 0.6 ns behind the P plates
# at ss_cold and the top-plate common mode jumped by 0.2 V. At two thirds
# of it the two sides cross within 0.3 ns at every corner.
set nmos_per_unit  0.47
set pmos_per_unit  0.70
set nmos_min       0.30
set pmos_min       0.47
set length         0.13

# bit  bottom net  units  tracks the input
set bits {
    9  9   7  0
    9  9g  1  1
    8  8   4  0
    7  7   2  0
    6  6   1  1
    5  5   4  0
    4  4   2  0
    3  3   1  0
    2  2   4  0
    1  1   2  0
    0  0   1  0
}

proc width {per units least} {
    return [expr {max($per * $units, $least)}]
}

set out [open [file join [file dirname [info script]] cdac_driver.spice] w]
puts $out "*----------------------------------------------------------------------"
puts $out "* cdac_driver.spice  Bottom-plate inverters and tracking switches"
puts $out "*----------------------------------------------------------------------"
puts $out "* Typed out by cdac_driver.tcl; edit that script, not this file."
puts $out ""

#--- Tracking unit ---------------------------------------------------------

# A clocked inverter, off while the plate follows the input through its
# switch in the sampler, with twice the width in each stack of two. The
# sampler bench drives these units, so they are a subcircuit of their own.
set wn [expr {2 * [width $nmos_per_unit 1 $nmos_min]}]
set wp [expr {2 * [width $pmos_per_unit 1 $pmos_min]}]
puts $out "*--- Tracking unit [string repeat - 52]"
puts $out ""
puts $out "* off while trkg is high, so the plate follows the input through the sampler"
puts $out ".subckt cdac_group plate code trkg trkg_b vrefp vrefn vdd vss"
puts $out "*.PININFO plate:O code:I trkg:I trkg_b:I vrefp:B vrefn:B vdd:B vss:B"
puts $out [format "xmpe  enp   trkg   vrefp vdd sg13_lv_pmos w=%.2fu l=%.2fu ng=1  ;* twice the unit, in a stack of two" $wp $length]
puts $out [format "xmp   plate code   enp   vdd sg13_lv_pmos w=%.2fu l=%.2fu ng=1  ;* twice the unit, in a stack of two" $wp $length]
puts $out [format "xmn   plate code   enn   vss sg13_lv_nmos w=%.2fu l=%.2fu ng=1  ;* twice the unit, in a stack of two" $wn $length]
puts $out [format "xmne  enn   trkg_b vrefn vss sg13_lv_nmos w=%.2fu l=%.2fu ng=1  ;* twice the unit, in a stack of two" $wn $length]
puts $out ".ends cdac_group"
puts $out ""

#--- Drivers ---------------------------------------------------------------

set inputs {}
set plates {}
foreach side {p n} {
    foreach bit {9 8 7 6 5 4 3 2 1 0} { lappend inputs d$side$bit }
    foreach net {9 9g 8 7 6 5 4 3 2 1 0} { lappend plates $side$net }
}
puts $out ".subckt cdac_driver [join $inputs] trkg trkg_b [join $plates] vrefp vrefn vdd vss"
puts $out "*.PININFO [join [lmap pin $inputs {set pin $pin:I}]] trkg:I trkg_b:I [join [lmap pin $plates {set pin $pin:O}]] vrefp:B vrefn:B vdd:B vss:B"

foreach side {p n} {
    puts $out ""
    puts $out "*--- Side $side [string repeat - 56]"
    foreach {bit net units tracks} $bits {
        set wn [width $nmos_per_unit $units $nmos_min]
        set wp [width $pmos_per_unit $units $pmos_min]
        set plate $side$net
        set in d$side$bit
        puts $out ""
        if {!$tracks} {
            puts $out "* bit $bit, $units units"
            puts $out [format "xmp%s %-4s %-4s vrefp vdd sg13_lv_pmos w=%.2fu l=%.2fu ng=1  ;* %.2f um a unit of %d" $plate $plate $in $wp $length $pmos_per_unit $units]
            puts $out [format "xmn%s %-4s %-4s vrefn vss sg13_lv_nmos w=%.2fu l=%.2fu ng=1  ;* %.2f um a unit of %d" $plate $plate $in $wn $length $nmos_per_unit $units]
            continue
        }
        puts $out "* bit $bit, tracking unit; its input switch is in the sampler"
        puts $out [format "xgroup%s %-4s %-4s trkg trkg_b vrefp vrefn vdd vss cdac_group" $plate $plate $in]
    }
}
puts $out ""
puts $out "*--- Reference decoupling [string repeat - 45]"
puts $out ""
puts $out "* 10 pF each, in four plates of 2.5 pF so that each stays a sane MIM size"
foreach ref {vrefp vrefn} {
    for {set i 0} {$i < 4} {incr i} {
        puts $out [format "xdec%s%d %-5s vss cap_cmim w=40.80u l=40.80u  ;* 2.5 pF" $ref $i $ref]
    }
}
puts $out ".ends cdac_driver"
close $out
