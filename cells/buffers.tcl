#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# buffers.tcl  Types out the clock, strobe and logic buffers
#----------------------------------------------------------------------

set out [open [file join [file dirname [info script]] buffers.spice] w]

proc inverter {name in out wn wp {length 0.13} {reason ""}} {
    upvar out file
    set note [expr {$reason eq "" ? "" : "  ;* $reason"}]
    puts $file [format "xmp%-9s %-8s %-8s vdd vdd sg13_lv_pmos w=%.2fu l=%.2fu ng=1%s" $name $out $in $wp $length $note]
    puts $file [format "xmn%-9s %-8s %-8s vss vss sg13_lv_nmos w=%.2fu l=%.2fu ng=1" $name $out $in $wn $length]
}

set bits {9 8 7 6 5 4 3 2 1 0}
set dp {}
set dn {}
set logic {}
foreach bit $bits {
    lappend dp dp$bit
    lappend dn dn$bit
    lappend logic l_dac$bit
}

puts $out "*----------------------------------------------------------------------"
puts $out "* buffers.spice  Clock receiver, strobe gate and logic buffers"
puts $out "*----------------------------------------------------------------------"
puts $out "* Typed out by buffers.tcl; edit that script, not this file."
puts $out ""
puts $out ".subckt buffers clk clk_l l_trk l_dec [join $logic] trk trk_b trkg trkg_b en strobe [join $dp] [join $dn] vdd vss"
puts $out "*.PININFO clk:I clk_l:O l_trk:I l_dec:I [join [lmap pin $logic {set pin $pin:I}]] trk:O trk_b:O trkg:O trkg_b:O en:O strobe:O [join [lmap pin [concat $dp $dn] {set pin $pin:O}]] vdd:B vss:B"

puts $out ""
puts $out "*--- Clock receiver [string repeat - 51]"
puts $out ""
inverter clk1 clk   clk_b  1.00 2.40 0.13 "input 3 fF from the 50 ohm pad source"
inverter clk2 clk_b clk_l  2.00 4.80 0.13 "drives the logic clock tree"
puts $out "cwire_clk  clk_l  vss 30f  ;* clock tree input and route"

puts $out ""
puts $out "*--- Decide enable and strobe gate [string repeat - 36]"
puts $out ""
inverter dec1 l_dec  dec_b  0.50 1.20 0.13 "one logic load, drives dec2 at fan-out 3"
inverter dec2 dec_b  en     1.50 3.60 0.13 "preamp and bias gates, about 15 fF"
puts $out "* strobe is high while clk is low in a decide cycle"
puts $out "xmpnd1     strobe_b clk_b    vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1"
puts $out "xmpnd2     strobe_b en       vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1"
puts $out "xmnnd1     strobe_b clk_b    nand vss sg13_lv_nmos w=1.00u l=0.13u ng=1"
puts $out "xmnnd2     nand     en       vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1"
inverter str strobe_b strobe 2.00 4.80 0.13 "latch tail and precharge gates"
puts $out "cwire_str  strobe  vss 5f  ;* route to the latch"

puts $out ""
puts $out "*--- Track [string repeat - 60]"
puts $out ""
puts $out "xtrack     l_trk trk trk_b trkg trkg_b vdd vss buffers_track"

puts $out ""
puts $out "*--- DAC bits [string repeat - 57]"
puts $out ""
puts $out "* dp is the code for the P side, dn the code inverted for the N side."
puts $out "* Both take two stages, so P and N plates move together and the top"
puts $out "* plates keep their common mode. The pass gate on the N side stands"
puts $out "* for the first inverter of the P side."
foreach bit $bits {
    # the MSB and bit 8 drivers carry 10.5 and 4.7 um of gate
    set scale [expr {$bit == 9 ? 2.4 : ($bit == 8 ? 1.7 : 1.2)}]
    set wn [expr {0.50 * $scale}]
    set wp [expr {1.20 * $scale}]
    inverter pa$bit l_dac$bit pa$bit [expr {$wn / 3}] [expr {$wp / 3}] 0.13 "drives the dp stage at fan-out 3"
    inverter dp$bit pa$bit    dp$bit $wn $wp 0.13 "P driver gates, fan-out 4"
    inverter na$bit l_dac$bit na$bit $wn $wp 0.13 "N driver gates through the pass gate, fan-out 4"
    puts $out [format "xmnpass%-5s %-8s vdd      %-8s vss sg13_lv_nmos w=%.2fu l=0.13u ng=1  ;* on resistance times the N driver gates matches the pa stage" $bit na$bit dn$bit [expr {$wn / 2}]]
    puts $out [format "xmppass%-5s %-8s vss      %-8s vdd sg13_lv_pmos w=%.2fu l=0.13u ng=1" $bit na$bit dn$bit [expr {$wp / 2}]]
}
puts $out ".ends buffers"

#--- Track chain -------------------------------------------------------

# The sampler bench drives the sampler through this chain, so it is a
# subcircuit of its own.
puts $out ""
puts $out "*--- Track chain [string repeat - 54]"
puts $out ""
puts $out ".subckt buffers_track l_trk trk trk_b trkg trkg_b vdd vss"
puts $out "*.PININFO l_trk:I trk:O trk_b:O trkg:O trkg_b:O vdd:B vss:B"
inverter lead1 l_trk  lead_b 0.50 1.20 0.13 "one logic load beside the group NOR"
inverter lead2 lead_b lead   0.30 0.70 0.26 "holds the sampler two stages behind the group enables, slow edge for trk1"
inverter trk1  lead   trk_b  1.00 2.40 0.13 "bootstrap off-path gates and trk2"
inverter trk2  trk_b  trk    1.00 2.40 0.13 "bootstrap clock inputs on both sides"
puts $out ""
puts $out "* trk drives little, so trk2 alone kicks it 40 mV past the rail as trk_b"
puts $out "* rises. The load brings the kick to that of a kit inverter at fan-out 4."
puts $out "xctrk       trk      vss cap_cmim w=3.6u l=3.6u  ;* 20 fF"
puts $out ""
puts $out "* The group's inverters must be off before the boosted gates rise, and"
puts $out "* stay off until they have fallen. trkg rises from l_trk two stages ahead"
puts $out "* of trk_b, which starts the bootstrap, and falls only after trk, delayed"
puts $out "* 0.7 ns (ff_cold) to 1 ns (tt) in long channels, has fallen too."
inverter late1 trk    late_b 0.30 0.70 1.00 "long channel for delay"
inverter late2 late_b late   0.30 0.70 1.00 "long channel for delay"
puts $out "xmpnor1      nor      l_trk    vdd vdd sg13_lv_pmos w=2.80u l=0.13u ng=1  ;* two in series, twice the inverter's width"
puts $out "xmpnor2      trkg_b   late     nor vdd sg13_lv_pmos w=2.80u l=0.13u ng=1"
puts $out "xmnnor1      trkg_b   l_trk    vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1  ;* four enable gates and trkg's inverter"
puts $out "xmnnor2      trkg_b   late     vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1"
inverter grp  trkg_b trkg   0.60 1.40 0.13 "four enable gates"
puts $out ".ends buffers_track"
close $out
