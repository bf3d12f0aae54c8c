#----------------------------------------------------------------------
# cdac.tcl  Common-centroid layout of the split capacitor array
#----------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set output "$root/build/gds/cdac.gds"

proc fail {message} {
    puts stderr "cdac layout: $message"
    exit 1
}

#--- Capacitor sizes from the netlist ------------------------------------

# Every plate size comes from cells/cdac.spice, so layout and schematic
# cannot drift apart. Each instance is kept with its two plate nets.
set sizes [dict create]
set plates [dict create]
set netlist [open "$root/cells/cdac.spice"]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^x(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> name top bottom w l]} {
        dict set sizes $name [list $w $l]
        dict set plates $name [list $top $bottom]
    }
}
close $netlist

foreach name {up9_0 cb1p cb2p cb1n cb2n} {
    if {![dict exists $sizes $name]} { fail "cells/cdac.spice has no x$name" }
}
set unit_side [lindex [dict get $sizes up9_0] 0]
dict for {name size} $sizes {
    lassign $size w l
    if {![string match cb* $name] && ($w != $unit_side || $l != $unit_side)} { fail "x$name differs from the unit" }
    foreach value $size {
        if {abs($value / 0.01 - round($value / 0.01)) > 1e-6} { fail "x$name is off the 10 nm grid" }
    }
}

#--- Grid ----------------------------------------------------------------------

set pitch_x      8.0      ;# 6.6 um Metal5 plates, 1.4 um apart
set pitch_y      14.0     ;# four spread lines under a shield, 1.9 um clear of the plates
set ring_x       13.0     ;# channel for the exits and bridge links of one side
set line_width   0.38     ;# Metal4, just under the 0.39 um wide-line width
set line_pitch   1.3      ;# 0.92 um space, to hold the coupling between lines down
set line_first   4.65     ;# row centre to the first line, clear of the plate rim
set line_end     24.0     ;# array edge to the line ends, past both trunks
set tap_width    0.5      ;# Metal5 from a bottom plate to its line
set shield_near  4.4      ;# row centre to the shield, 1.9 um from the plates
set shield_past  0.35     ;# shield beyond the outer line
set strap_m6     2.0      ;# TopMetal1 and TopMetal2 strips and straps, at the 2 um TopMetal2 minimum
set strap_m5     1.0      ;# Metal5 ring straps and spare tabs
set cover_width  1.64     ;# TopMetal1 minimum
set link_width   0.4      ;# narrow, to hold Cp1 down
set link_space   1.6      ;# ring plates to a link
set link_clear   3.0      ;# row centre to the end of a link cover, 1.7 um past a strip or pad
set pad_half     1.3      ;# TopMetal1 and TopMetal2 pad around the TopVia2 pair, in y
set pad_m5       1.0      ;# Metal5 from a bridge plate to its link
set trunk_gap    3.0      ;# ring plates to the TopMetal2 trunk
set trunk_first  14.0     ;# ring centre to the first Metal3 trunk, clear of the TopMetal2 trunk
set trunk_pitch  1.0      ;# Metal3 trunks 0.62 um apart
set pin_offset   28.0     ;# array axis to each top-plate pin, over columns 1 and 8
set margin       3.0      ;# drawn metal to the boundary, where no fill is placed

# Every joint has two cuts. Each half size below is that of the via
# area that Magic fills with cuts, which holds exactly two.
set pair_small   {0.32 0.1}    ;# Via3 or Via4, two 0.19 um cuts along a line
set pad_small    {0.42 0.25}   ;# Metal3 or Metal5 around that pair
set pair_tv1     {0.73 0.31}   ;# TopVia1, two 0.42 um cuts
set pad_tv1      {0.83 0.41}   ;# Metal5 under a TopVia1 pair
set pair_tv2     {1.93 0.95}   ;# TopVia2, two 0.9 um cuts
set tm1_clear    1.7      ;# TopMetal1 space, 1.64 um and a margin

proc column_x {c} {
    global pitch_x ring_x
    if {$c == 0} { return [expr {-$ring_x}] }
    if {$c == 9} { return [expr {7 * $pitch_x + $ring_x}] }
    return [expr {($c - 1) * $pitch_x}]
}
proc row_y {r} {
    global pitch_y
    return [expr {(8 - $r) * $pitch_y}]
}

set centre_x  [expr {([column_x 1] + [column_x 8]) / 2.0}]
set centre_y  [expr {([row_y 1] + [row_y 8]) / 2.0}]

#--- Placement of side p -----------------------------------------------------

# Side p takes the odd rows and side n, turned by 180 degrees about the
# centre, the even ones, so the p and n units of each bit together are
# symmetric about the centre. The two top rows of a side mirror each
# other about that side's own centre, and in every row a bit of two or
# more units is symmetric about the middle column.
set rows {
    1  top  above {cb1 p9g p8 p9 p7 p9 p8 p9}
    3  mid  above {cb2 p5  p4 p5 p5 p4 p5 p3}
    5  low  below {p0  p2  p1 p2 p2 p1 p2 spare}
    7  top  below {p9  p8  p9 p7 p9 p8 p9 p6}
}

# Lines of each row, nearest first. The upper rows send them into the
# gap above and the lower rows into the gap below, so no gap is shared
# and the middle one holds none. The line of bit 6 is nearest its row
# because, turned, it runs under the first bridge of the other side.
set row_lines {
    1  {p9 p9g p8 p7}
    3  {p5 p4 p3}
    5  {p2 p1 p0}
    7  {p6 p9 p8 p7}
}

# Bridges in column 1 and the rows that their bottom plates feed
set links {
    cb1  1  3
    cb2  3  5
}

# Nets that leave from two rows, joined by Metal3 trunks
set trunk_nets {p9 p8 p7}

#--- Shapes ------------------------------------------------------------------

set shapes {}
set labels {}
set caps {}

proc rect {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc pin {name layer x y {half_x 0} {half_y 0}} {
    global labels
    lappend labels [list $name $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
}
proc around {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc turned {x y} {
    global centre_x centre_y
    return [list [expr {2 * $centre_x - $x}] [expr {2 * $centre_y - $y}]]
}
proc n_name {name} {
    if {[regexp {^(top|mid|low)_p$} $name -> section]} { return ${section}_n }
    if {[regexp {^cb([12])p$} $name -> bridge]} { return cb${bridge}n }
    if {[regexp {^p(.*)$} $name -> rest]} { return n$rest }
    return $name
}

# Plate geometry of cap_cmim: Metal5 0.6 um beyond the MIM, TopMetal1
# 0.2 um inside it
proc m5_half {side} { return [expr {$side / 2.0 + 0.6}] }
proc m6_half {side} { return [expr {$side / 2.0 - 0.2}] }

proc bridge_side {name} {
    global sizes
    return [tcl::mathfunc::max {*}[dict get $sizes ${name}p] {*}[dict get $sizes [n_name ${name}p]]]
}

#--- Side p plates and top-plate strips ------------------------------------

# Strips start 1.64 um clear of the ring's TopMetal1, in the channel,
# where they meet their exit or their bridge link. At the far end a
# strip runs on over the last plate's Metal5 rim, so that the last unit
# sees the same fringe to its own bottom plate as the others.
set strip_left [expr {[column_x 0] + [m6_half $unit_side] + $tm1_clear}]

foreach {r section direction slots} $rows {
    set y [row_y $r]
    set last ""
    for {set c 1} {$c <= 8} {incr c} {
        set what [lindex $slots [expr {$c - 1}]]
        set x [column_x $c]
        if {$what eq "spare"} {
            lappend caps [list dummy $x $y p]
            continue
        }
        if {[string match cb* $what]} { set what ${what}p }
        lappend caps [list $what $x $y p]
        set last $x
    }
    rect m6 $strip_left [expr {$y - $strap_m6 / 2}] \
        [expr {$last + [m5_half $unit_side] + 0.2}] [expr {$y + $strap_m6 / 2}]
    if {$section ne "top"} { pin ${section}_p m6 [expr {[column_x 1] + 0.5 * $pitch_x}] $y }
}

#--- Bottom-plate lines --------------------------------------------------------

set line_y [dict create]
set line_sign [dict create]
foreach {r section direction slots} $rows {
    dict set line_sign $r [expr {$direction eq "above" ? 1 : -1}]
}
foreach {r nets} $row_lines {
    set sign [dict get $line_sign $r]
    set k 0
    foreach net $nets {
        dict set line_y $r,$net [expr {[row_y $r] + $sign * ($line_first + $k * $line_pitch)}]
        incr k
    }
}

# Taps from each unit to its line
set line_reach [dict create]
foreach {r section direction slots} $rows {
    set y [row_y $r]
    set sign [dict get $line_sign $r]
    for {set c 1} {$c <= 8} {incr c} {
        set net [lindex $slots [expr {$c - 1}]]
        if {$net eq "spare" || [string match cb* $net]} { continue }
        if {![dict exists $line_y $r,$net]} { fail "row $r has no line for $net" }
        set x [column_x $c]
        set ly [dict get $line_y $r,$net]
        rect m5 [expr {$x - $tap_width / 2}] [expr {$y + $sign * [m5_half $unit_side]}] \
            [expr {$x + $tap_width / 2}] [expr {$ly + $sign * $tap_width / 2}]
        around m5 $x $ly {*}$pad_small
        around via4 $x $ly {*}$pair_small
        if {![dict exists $line_reach $r,$net] || $x > [dict get $line_reach $r,$net]} {
            dict set line_reach $r,$net $x
        }
    }
}

# Lines out to the left edge
set left_end [expr {[column_x 0] - $line_end}]
dict for {key ly} $line_y {
    set reach [expr {[dict get $line_reach $key] + [lindex $pad_small 0]}]
    rect m4 $left_end [expr {$ly - $line_width / 2}] $reach [expr {$ly + $line_width / 2}]
}

# Grounded TopMetal1 over the lines of each row, from ring to ring. It
# ends just past the outer line, which keeps the plates across the gap
# as far from it as the room allows.
foreach {r nets} $row_lines {
    set sign [dict get $line_sign $r]
    set reach [expr {$line_first + ([llength $nets] - 1) * $line_pitch + $line_width / 2 + $shield_past}]
    rect m6 [column_x 0] [expr {[row_y $r] + $sign * $shield_near}] [column_x 9] [expr {[row_y $r] + $sign * $reach}]
}

# Trunks that join a net's two rows
set k 0
foreach net $trunk_nets {
    set x [expr {[column_x 0] - $trunk_first - $k * $trunk_pitch}]
    set ends {}
    dict for {key ly} $line_y {
        lassign [split $key ,] r name
        if {$name ne $net} { continue }
        lappend ends $ly
        around m3 $x $ly {*}$pad_small
        around via3 $x $ly {*}$pair_small
    }
    rect m3 [expr {$x - $line_width / 2}] [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] \
        [expr {$x + $line_width / 2}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
    incr k
}

# One label on each line, at its outer end
set named {}
dict for {key ly} $line_y {
    lassign [split $key ,] r net
    if {$net in $named} { continue }
    lappend named $net
    pin $net m4 [expr {$left_end + 0.3}] $ly 0.3 [expr {$line_width / 2}]
}

#--- Bridge links -----------------------------------------------------------

# The bottom plate of each bridge leaves column 1 on Metal5 and runs
# down the channel, past one row of side n, to a TopVia1 under the strip
# of the section below. The link keeps to the grounded ring, away from
# the plates of column 1, and grounded TopMetal1 covers it between the
# strips. Beside it lie only the spare and the bit 6 unit of side n.
set link_x [expr {[column_x 0] + [m5_half $unit_side] + $link_space + $link_width / 2}]
set x0 [expr {$link_x - $link_width / 2}]
set x1 [expr {$link_x + $link_width / 2}]
foreach {bridge upper lower} $links {
    set half [m5_half [bridge_side $bridge]]
    set y_upper [row_y $upper]
    set y_lower [row_y $lower]
    rect m5 $x0 [expr {$y_upper - $half}] [expr {[column_x 1] - $half + $pad_m5 / 2}] [expr {$y_upper - $half + $pad_m5}]
    rect m5 $x0 [expr {$y_upper - $half + $pad_m5}] $x1 $y_lower
    set via_x [expr {$x0 + [lindex $pad_tv1 0]}]
    around m5 $via_x $y_lower {*}$pad_tv1
    around via5 $via_x $y_lower {*}$pair_tv1
    rect m6 [expr {$link_x - $cover_width / 2}] [expr {$y_upper - $link_clear}] \
        [expr {$link_x + $cover_width / 2}] [expr {$y_lower + $link_clear}]
}

#--- Top-plate exits ------------------------------------------------------

# The two top rows leave through a TopVia2 pair in the channel and meet
# on a TopMetal2 trunk outside the ring. The pad fills the channel
# between the ring and the bridge plate, at TopMetal1 space from both.
set trunk_x [expr {[column_x 0] - [m5_half $unit_side] - $trunk_gap}]
set pad_right [expr {[column_x 1] - [m6_half [bridge_side cb1]] - $tm1_clear}]
set pad_x [expr {($strip_left + $pad_right) / 2}]
set pad_size [list [expr {($pad_right - $strip_left) / 2}] $pad_half]
foreach {r section direction slots} $rows {
    if {$section ne "top"} { continue }
    set y [row_y $r]
    around m6 $pad_x $y {*}$pad_size
    around via6 $pad_x $y {*}$pair_tv2
    around m7 $pad_x $y {*}$pad_size
    rect m7 [expr {$trunk_x - $strap_m6 / 2}] [expr {$y - $strap_m6 / 2}] $pad_x [expr {$y + $strap_m6 / 2}]
}

# Grounded Metal5 under the trunk where it crosses the lines of a row,
# and none elsewhere, which keeps the trunk's load down. Each piece is
# tied to the ring's Metal5 strap through the gap between its plates.
set shield_left  [expr {$trunk_x - $trunk_gap}]
set shield_right [expr {[column_x 0] - [m5_half $unit_side] - 0.6}]
foreach {r nets} $row_lines {
    set sign [dict get $line_sign $r]
    set near [expr {[row_y $r] + $sign * ($line_first - $trunk_gap)}]
    set far  [expr {[row_y $r] + $sign * ($line_first + ([llength $nets] - 1) * $line_pitch + $trunk_gap)}]
    rect m5 $shield_left $near $shield_right $far
    set y [expr {($near + $far) / 2}]
    rect m5 $shield_right [expr {$y - $strap_m5 / 2}] [column_x 0] [expr {$y + $strap_m5 / 2}]
}

#--- Spare slot -------------------------------------------------------------

# The spare of the low row ties both plates to the shield over its own
# lines, since the link of side n passes between it and the ring. Each
# tab starts inside its plate, and the TopVia1 sits under the shield.
foreach {r section direction slots} $rows {
    set c [lsearch -exact $slots spare]
    if {$c < 0} { continue }
    set x [column_x [expr {$c + 1}]]
    set y [row_y $r]
    set sign [dict get $line_sign $r]
    set cut [expr {$y + $sign * ($shield_near + 1.2)}]
    rect m6 [expr {$x - $strap_m6 / 2}] [expr {$y + $sign * ([m6_half $unit_side] - 0.5)}] \
        [expr {$x + $strap_m6 / 2}] [expr {$y + $sign * $shield_near}]
    rect m5 [expr {$x - $strap_m5 / 2}] [expr {$y + $sign * ([m5_half $unit_side] - 0.3)}] \
        [expr {$x + $strap_m5 / 2}] [expr {$cut + $sign * ([lindex $pair_tv1 0] + 0.1)}]
    around via5 $x $cut [lindex $pair_tv1 1] [lindex $pair_tv1 0]
}

#--- Side n -----------------------------------------------------------------

set side_p_shapes $shapes
set side_p_labels $labels
foreach shape $side_p_shapes {
    lassign $shape layer x1 y1 x2 y2
    lassign [turned $x1 $y1] a1 b1
    lassign [turned $x2 $y2] a2 b2
    rect $layer $a1 $b1 $a2 $b2
}
foreach item $side_p_labels {
    lassign $item name layer x1 y1 x2 y2
    lassign [turned $x1 $y1] a1 b1
    lassign [turned $x2 $y2] a2 b2
    pin [n_name $name] $layer [expr {($a1 + $a2) / 2}] [expr {($b1 + $b2) / 2}] \
        [expr {abs($a2 - $a1) / 2}] [expr {abs($b2 - $b1) / 2}]
}
foreach cap $caps {
    lassign $cap what x y side
    if {$side ne "p"} { continue }
    lassign [turned $x $y] a b
    lappend caps [list [expr {$what eq "dummy" ? "dummy" : [n_name $what]}] $a $b n]
}

#--- Dummy ring and shields ---------------------------------------------------

set ring {}
for {set c 0} {$c <= 9} {incr c} { lappend ring [list 0 $c] [list 9 $c] }
for {set r 1} {$r <= 8} {incr r} { lappend ring [list $r 0] [list $r 9] }
foreach slot $ring {
    lassign $slot r c
    lappend caps [list dummy [column_x $c] [row_y $r] ring]
}

# Both plates of every dummy on vss through straps around the ring
foreach c {0 9} {
    set x [column_x $c]
    rect m6 [expr {$x - $strap_m6 / 2}] [row_y 9] [expr {$x + $strap_m6 / 2}] [row_y 0]
    rect m5 [expr {$x - $strap_m5 / 2}] [row_y 9] [expr {$x + $strap_m5 / 2}] [row_y 0]
    for {set r 0} {$r < 9} {incr r} {
        around via5 $x [expr {[row_y $r] - $pitch_y / 2}] [lindex $pair_tv1 1] [lindex $pair_tv1 0]
    }
}
foreach r {0 9} {
    set y [row_y $r]
    rect m6 [column_x 0] [expr {$y - $strap_m6 / 2}] [column_x 9] [expr {$y + $strap_m6 / 2}]
    rect m5 [column_x 0] [expr {$y - $strap_m5 / 2}] [column_x 9] [expr {$y + $strap_m5 / 2}]
}

# The middle gap holds no line. A narrow shield down its centre parts
# the low rows of the two sides.
set middle [expr {([row_y 4] + [row_y 5]) / 2.0}]
rect m6 [column_x 0] [expr {$middle - $strap_m6 / 2}] [column_x 9] [expr {$middle + $strap_m6 / 2}]
pin vss m6 [column_x 0] [row_y 0] 1.0 1.0

#--- Top-plate trunks, boundary and fill block ---------------------------------

# Both trunks climb the sides past the top ring and run above it, over
# nothing, to a pin on the top edge, mirrored about the array's axis.
# Each climbs from the lowest top-plate row of either side, so the two
# have the same length and load.
set run_y [expr {[row_y 0] + [m5_half $unit_side] + $trunk_gap + $strap_m6 / 2}]
set top_edge [expr {$run_y + $strap_m6 / 2 + $margin}]
foreach side {p n} sign {-1 1} {
    set x [expr {$centre_x + $sign * ($centre_x - $trunk_x)}]
    set pin_x [expr {$centre_x + $sign * $pin_offset}]
    rect m7 [expr {$x - $strap_m6 / 2}] [expr {[row_y 8] - $strap_m6 / 2}] [expr {$x + $strap_m6 / 2}] [expr {$run_y + $strap_m6 / 2}]
    rect m7 $x [expr {$run_y - $strap_m6 / 2}] $pin_x [expr {$run_y + $strap_m6 / 2}]
    rect m7 [expr {$pin_x - $strap_m6 / 2}] [expr {$run_y - $strap_m6 / 2}] [expr {$pin_x + $strap_m6 / 2}] $top_edge
    pin top_$side m7 $pin_x [expr {$top_edge - 0.5}] [expr {$strap_m6 / 2}] 0.5
}

# The boundary lies at the line ends and the trunk ends, and the margin
# past the rings elsewhere. Metal fill is blocked inside it (NoMetFiller),
# so that the extracted array is what the chip holds.
set boundary [list $left_end [expr {[row_y 9] - [m5_half $unit_side] - $margin}] \
    [expr {2 * $centre_x - $left_end}] $top_edge]
rect fillblock {*}$boundary

#--- Checks -------------------------------------------------------------------

# Each capacitor of the netlist is placed exactly once on each side
set placed_all [dict create]
foreach cap $caps {
    lassign $cap what x y side
    if {$what ne "dummy"} { dict incr placed_all $what }
}
set expected [dict create]
dict for {name nets} $plates {
    lassign $nets top bottom
    if {$top eq "vss"} { dict incr expected dummy; continue }
    if {[regexp {^cb([12])([pn])$} $name -> bridge side]} {
        dict incr expected cb$bridge$side
    } else {
        dict incr expected $bottom
    }
}
set dummies 0
foreach cap $caps { if {[lindex $cap 0] eq "dummy"} { incr dummies } }
if {$dummies != [dict get $expected dummy]} {
    fail "$dummies dummies drawn, [dict get $expected dummy] in the netlist"
}
dict for {what count} $expected {
    if {$what eq "dummy"} { continue }
    if {![dict exists $placed_all $what] || [dict get $placed_all $what] != $count} {
        fail "$what: [expr {[dict exists $placed_all $what] ? [dict get $placed_all $what] : 0}] drawn, $count in the netlist"
    }
}

# The p and n units of each bit, and each pair of bridges, have their
# centroid at the centre of the array. On each side alone, every bit of
# two or more units is centred on the middle column.
proc centroid {points} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    return [list [expr {$sum_x / [llength $points]}] [expr {$sum_y / [llength $points]}]]
}
set groups [dict create]
set sides [dict create]
foreach cap $caps {
    lassign $cap what x y side
    if {$what eq "dummy"} { continue }
    if {![regexp {^(cb[12])[pn]$} $what -> group]} {
        regexp {^([pn])([0-9]+)g?$} $what -> side bit
        set group $bit
        dict lappend sides $side$bit [list $x $y]
    }
    dict lappend groups $group [list $x $y]
}
dict for {group points} $groups {
    lassign [centroid $points] x y
    if {abs($x - $centre_x) > 1e-3 || abs($y - $centre_y) > 1e-3} {
        fail "bit $group is centred at [format {%.3f, %.3f} $x $y] um"
    }
}
dict for {bit points} $sides {
    lassign [centroid $points] x y
    if {[llength $points] > 1 && abs($x - $centre_x) > 1e-3} {
        fail "$bit is centred at x = [format %.3f $x] um"
    }
}

#--- Drawing ------------------------------------------------------------------

set cells [dict create]
proc cap_cell {size} {
    global cells
    if {![dict exists $cells $size]} {
        lassign $size w l
        dict set cells $size [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    }
    return [dict get $cells $size]
}
set unit_size [list $unit_side $unit_side]
foreach cap $caps {
    lassign $cap what x y side
    if {[regexp {^cb[12][pn]$} $what]} { cap_cell [dict get $sizes $what] }
}
cap_cell $unit_size

load cdac -silent
box values 0 0 0 0
foreach cap $caps {
    lassign $cap what x y side
    set plate [expr {[regexp {^cb[12][pn]$} $what] ? [dict get $sizes $what] : $unit_size}]
    getcell [cap_cell $plate] child 0 0 parent $x $y
}
foreach shape $shapes {
    lassign $shape layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    paint $layer
}

set ports {top_p top_n p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 vss}
foreach item $labels {
    lassign $item name layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index >= 0} {
        select area label
        port make [expr {$index + 1}]
        select clear
    }
}

# FIXED_BBOX is read in internal units, which Magic reports for the box
box values {*}$boundary
units internal
property FIXED_BBOX [box values]
units microns

file mkdir [file dirname $output]
select top cell
puts [format "cdac layout: %.1f x %.1f um, %d capacitors" \
    [expr {[lindex [box values] 2] - [lindex [box values] 0]}] \
    [expr {[lindex [box values] 3] - [lindex [box values] 1]}] [llength $caps]]
gds write $output
quit -noprompt
