#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# sar_logic.tcl  Stock OpenROAD flow of the SAR logic at 80 MHz
#----------------------------------------------------------------------

# openroad runs this same file as the report session on the routed
# result. It stops before the flow part below.

set script [file normalize [info script]]
set root   [file dirname [file dirname $script]]

set design   sar_logic
set platform ihp-sg13g2

proc fail {message} {
    puts stderr "sar_logic: $message"
    exit 1
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

#----------------------------------------------------------------------
# Report session
#----------------------------------------------------------------------

proc load_result {out} {
    global root design platform env
    set libs    $env(FLOW_HOME)/platforms/$platform/lib
    set results $out/results/$platform/$design/base

    define_corners slow fast typical
    read_liberty -corner slow    $libs/sg13g2_stdcell_slow_1p08V_125C.lib
    read_liberty -corner fast    $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
    read_liberty -corner typical $libs/sg13g2_stdcell_typ_1p20V_25C.lib
    read_db  $results/6_final.odb
    read_sdc $root/flow/sar_logic.sdc
    set_propagated_clock [all_clocks]

    # The flow extracts with the kit's nominal RCX rules. Capacitance is
    # taken 12 % up at slow and 12 % down at fast, about the spread of
    # the kit's max and min rule sets around their nominal one.
    set spef [read_text $results/6_final.spef]
    if {[string first "*C_UNIT 1 PF" $spef] < 0} { error "6_final.spef: no *C_UNIT 1 PF line" }
    foreach {corner scale} {slow 1.12 fast 0.88} {
        write_text $out/$corner.spef [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $spef]
        read_spef -corner $corner $out/$corner.spef
    }
    read_spef -corner typical $results/6_final.spef
}

proc report_timing_figures {} {
    puts "period_ns = [format %.3f [get_property [get_clocks clk] period]]"
    foreach corner {slow fast} {
        foreach {check side} {setup max hold min} {
            set slack [worst_slack -$side -corner $corner]
            if {![string is double -strict $slack] || abs($slack) > 1e3} {
                error "no $check path is timed at $corner ($slack)"
            }
            puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
        }
    }
}

proc report_size_figures {} {
    set block [ord::get_db_block]
    set scale [expr {double([$block getDbUnitsPerMicron]) ** 2}]
    set count 0
    set area  0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] ne "CORE"} continue
        incr count
        set area [expr {$area + [$master getWidth] * [$master getHeight] / $scale}]
    }
    set core [$block getCoreArea]
    puts "cell_count = $count"
    puts [format "cell_area_um2 = %.1f" $area]
    puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $scale}]]
}

# cmp is the comparator's decision, an independent bit in each decide
# cycle that holds in between, so half a toggle a cycle bounds it from
# above. rst_n is released once after power-up and then stays high.
proc report_logic_power {out} {
    set_power_activity -input -activity 0.5
    set_power_activity -input_ports rst_n -activity 0 -duty 1
    report_power -corner typical > $out/power.rpt
    puts [read_text $out/power.rpt]
}

if {[info commands ::ord::get_db] ne ""} {
    set out $env(SAR_LOGIC_OUT)
    if {[catch {
        load_result $out
        report_timing_figures
        report_size_figures
        report_logic_power $out
    } message]} {
        fail $message
    }
    exit 0
}

#----------------------------------------------------------------------
# Flow
#----------------------------------------------------------------------

#--- Output folder ----------------------------------------------------

if {[llength $argv] > 1} {
    fail "usage: tclsh flow/sar_logic.tcl ?folder?"
} elseif {[llength $argv] == 1} {
    set out [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out $env(SIGNOFF_DIR)
} else {
    set out $root/build/flow
}
set out [file normalize $out]
file mkdir $out

# make would skip a stage that it finds up to date and report an old
# result, so every run starts from nothing.
foreach name {logs objects reports results make.log report.log power.rpt slow.spef fast.spef} {
    file delete -force $out/$name
}

#--- Run-time configuration -------------------------------------------

set config [string map [list @ROOT@ $root @OUT@ $out] {
export DESIGN_NAME           = sar_logic
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = @ROOT@/rtl/sar_logic.sv
export SDC_FILE              = @ROOT@/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND    = slang

export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION      = 40
export SETUP_SLACK_MARGIN    = 0.1
export HOLD_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT       = 100
export BUFFER_PORTS_ARGS     = -inputs

export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

export LAYER_PARASITICS_FILE = @OUT@/layer_rc.tcl
export MAKE_TRACKS           = @OUT@/tracks.tcl
export FASTROUTE_TCL         = @OUT@/fastroute.tcl
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
}]

# Outputs get no port buffer. Each leaves straight from its flip-flop,
# as the d_cosim model assumes, because a buffer costs about 0.14 ns of
# the 0.9 ns that trk, dec and dac have.
#
# Each stage reads back an SDC that write_sdc typed out, and write_sdc
# drops timing derates. The flow sources LAYER_PARASITICS_FILE right
# after every read_sdc, so the SDC's derates are set again there.
set derates [regexp -all -inline -line {^set_timing_derate .*$} [read_text $root/flow/sar_logic.sdc]]
if {[llength $derates] != 2} { fail "flow/sar_logic.sdc: no early and late derate" }
set layer_rc "source \$::env(PLATFORM_DIR)/setRC.tcl\n[join $derates \n]\n"

# The platform's tracks are off the cells' pin grid, which slows the
# detailed router. These follow the pitches of the cells' rows.
set tracks {
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

set fastroute {
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
}

foreach {name text} [list config.mk $config layer_rc.tcl $layer_rc tracks.tcl $tracks \
                         fastroute.tcl $fastroute] {
    write_text $out/$name [string trimleft $text]
}

#--- Flow -------------------------------------------------------------

proc last_lines {path {count 30}} {
    if {![file exists $path]} { return "" }
    return [join [lrange [split [string trimright [read_text $path]] \n] end-[expr {$count - 1}] end] \n]
}

set start   [clock milliseconds]
set logs    $out/logs/$platform/$design/base
set results $out/results/$platform/$design/base

# The report step is the target, which leaves out the GDS merge.
cd $out
if {[catch {
    exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$out/config.mk \
        WORK_HOME=$out NUM_CORES=1 $logs/6_report.log >& $out/make.log
}]} {
    puts stderr [last_lines $out/make.log]
    fail "the flow failed, log in $out/make.log"
}
foreach name {6_final.odb 6_final.spef} {
    if {![file exists $results/$name]} { fail "the flow wrote no $results/$name" }
}

#--- Detailed-route violations ----------------------------------------

set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$} \
                [read_text $logs/5_2_route.log]]
if {$counts eq ""} { fail "no violation count in $logs/5_2_route.log" }
set violations [lindex $counts end]

#--- Report session ---------------------------------------------------

set env(SAR_LOGIC_OUT) $out
if {[catch {
    exec openroad -no_init -no_splash -threads 1 -exit $script >& $out/report.log
}]} {
    puts stderr [last_lines $out/report.log]
    fail "the report session failed, log in $out/report.log"
}
set report [read_text $out/report.log]

set names {period_ns setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns
           hold_slack_fast_ns cell_count cell_area_um2 core_area_um2}
foreach name $names {
    set found [regexp -all -inline -line "^$name = (\[-0-9.\]+)\$" $report]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "no single value of $name in $out/report.log"
    }
    set figure($name) [lindex $found 1]
}

#--- Figures ----------------------------------------------------------

set setup [expr {min($figure(setup_slack_slow_ns), $figure(setup_slack_fast_ns))}]
set hold  [expr {min($figure(hold_slack_slow_ns), $figure(hold_slack_fast_ns))}]

puts "period_ns = $figure(period_ns)"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
foreach name [lrange $names 1 end] {
    puts "$name = $figure($name)"
}
puts [format "flow_minutes = %.1f" [expr {([clock milliseconds] - $start) / 60000.0}]]
