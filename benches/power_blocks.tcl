#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# power_blocks.tcl  Types out the power bench with one supply per block
#----------------------------------------------------------------------

# The power bench feeds the converter from one vdd pin, so it gives the
# analog power only as a whole. This script takes that bench and the
# converter's top level as they stand, lifts the blocks of espsar_core
# to the top of the deck, and feeds each block's vdd through its own
# 0 V source, so the run splits the same circuit's power by block. The
# references feed the bottom-plate drivers alone.

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

# Cards of a netlist, with continuation lines joined and comments left out
proc cards {lines} {
    set out {}
    foreach line $lines {
        set line [regsub {\s*;\*.*$} $line ""]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        if {[string index $line 0] eq "+"} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Body and ports of each subcircuit in the cards
proc subckts {cards} {
    set defs [dict create]
    set name ""
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -- [string tolower [lindex $words 0]] {
            .subckt { set name [lindex $words 1]; dict set defs $name ports [lrange $words 2 end]; dict set defs $name body {} }
            .ends   { set name "" }
            default { if {$name ne ""} { dict with defs $name { lappend body $words } } }
        }
    }
    return $defs
}

# The instances of a subcircuit with its ports bound to nets of the caller
proc expand {defs name nets} {
    set ports [dict get $defs $name ports]
    if {[llength $ports] != [llength $nets]} {
        error "$name has [llength $ports] ports, called with [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    set out {}
    foreach words [dict get $defs $name body] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x"} {
            set nodes [lrange $words 1 end-1]
            set tail [list [lindex $words end]]
        } elseif {$kind eq "c"} {
            set nodes [lrange $words 1 2]
            set tail [lrange $words 3 end]
        } else {
            error "$name holds [lindex $words 0], which this script does not lift"
        }
        set bound {}
        foreach node $nodes {
            lappend bound [expr {[dict exists $map $node] ? [dict get $map $node] : $node}]
        }
        lappend out [concat [list [lindex $words 0]] $bound $tail]
    }
    return $out
}

set defs [subckts [cards [read_lines [file join $root cells espsar.spice]]]]
set bench [read_lines [file join $root benches power.sp]]

# The converter's instance in the power bench, with its continuation
set first [lsearch -regexp $bench {^xdut\s}]
set last $first
while {[string index [lindex $bench [expr {$last + 1}]] 0] eq "+"} { incr last }
set call [regexp -all -inline {\S+} [join [string map {"\n+" " "} [join [lrange $bench $first $last] "\n"]]]]
if {[lindex $call end] ne "espsar"} { error "the power bench's xdut is not espsar" }

# espsar's two instances, and espsar_core's blocks below them
set lifted {}
set blocks {}
foreach words [expand $defs espsar [lrange $call 1 end-1]] {
    if {[lindex $words end] eq "espsar_core"} {
        foreach block [expand $defs espsar_core [lrange $words 1 end-1]] {
            set index [lsearch -exact $block vdd]
            if {$index > 0} {
                set name [string range [lindex $block 0] 1 end]
                lset block $index vdd_$name
                lappend blocks $name
            }
            lappend lifted $block
        }
    } else {
        lappend lifted $words
    }
}

# Nets of the lifted blocks must not meet a net of the bench by chance
set bench_nets {}
foreach card [cards $bench] {
    foreach word [lrange [regexp -all -inline {\S+} $card] 1 2] { lappend bench_nets $word }
}
set ports [lrange $call 1 end-1]
foreach words $lifted {
    foreach node [lrange $words 1 end-1] {
        if {$node ni $ports && [regexp {^vdd_} $node] == 0 && $node in $bench_nets} {
            error "net $node of the converter is also a net of the power bench"
        }
    }
}

set out [open [file join $root benches power_blocks.sp] w]
puts $out "espsar power bench, one supply per block"
puts $out "*----------------------------------------------------------------------"
puts $out "* power_blocks.sp  Written by power_blocks.tcl from power.sp and"
puts $out "* espsar.spice; edit those, not this file."
puts $out "*----------------------------------------------------------------------"
set index 0
foreach line $bench {
    if {$index == $first} {
        puts $out "* espsar and espsar_core lifted to the top, each block on its own supply"
        foreach name $blocks { puts $out "vsup_$name vdd vdd_$name 0" }
        foreach words $lifted { puts $out [join $words " "] }
    } elseif {$index > $first && $index <= $last} {
    } elseif {$index < 4} {
    } elseif {[regexp {^linearize } $line]} {
        set currents {}
        foreach name $blocks { append currents " i(vsup_$name)" }
        puts $out "$line$currents"
    } elseif {[regexp {^wrdata power.txt (.*)$} $line -> columns]} {
        set currents {}
        foreach name $blocks { append currents " i(vsup_$name)" }
        puts $out "wrdata power_blocks.txt $columns$currents"
    } else {
        puts $out $line
    }
    incr index
}
close $out
