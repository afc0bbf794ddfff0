#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_search.tcl  Trim search through the stock flow, routed slacks
# ---------------------------------------------------------------------------

# Run by tclsh from the project's root, this file runs the flow into
# build/flow and prints the figures. The flow sources it again as its clock
# tree hook, and each corner's timing session runs it in openroad.

set flow_dir [file dirname [file normalize [info script]]]
set work_dir [file join [file dirname $flow_dir] build flow]
set rc       {slow max fast min}

# ---------------------------------------------------------------------------
# Clock tree hook
# ---------------------------------------------------------------------------

if {[info commands repair_timing_helper] ne ""} {
    set ::clock_tree_built 1
    source [file join $flow_dir constraint.sdc]
    repair_timing_helper
    detailed_placement
    check_placement -verbose
    return
}

# ---------------------------------------------------------------------------
# Timing session of one corner
# ---------------------------------------------------------------------------

if {[info commands read_spef] ne ""} {
    set corner $::env(TRIM_CORNER)
    set kit    $::env(PDK_ROOT)/sky130A
    set spef   [file join $::env(RESULTS_DIR) 7_$corner.spef]

    foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
    read_db [file join $::env(RESULTS_DIR) 6_final.odb]

    # The technology LEF in the database has no via resistance, and the
    # extraction rules hold none, so each cut takes the kit's own figure.
    set tlef [open $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__[dict get $rc $corner].tlef]
    set text [read $tlef]
    close $tlef
    set cuts [regexp -all -inline {LAYER (\w+)\s+TYPE CUT ;(?:(?!LAYER).)*?RESISTANCE ([\d.]+) ;} $text]
    if {![llength $cuts]} { error "no cut resistance in the kit's technology LEF" }
    foreach {- layer ohms} $cuts {
        [[ord::get_db_tech] findLayer $layer] setResistance $ohms
    }

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file \
        $kit/libs.tech/openlane/rules.openrcx.sky130A.[dict get $rc $corner].calibre
    write_spef $spef
    read_spef $spef

    set ::clock_tree_built 1
    source [file join $flow_dir constraint.sdc]
    set_propagated_clock [all_clocks]
    set_operating_conditions -analysis_type on_chip_variation
    sta::set_recovery_removal_checks_enabled 1

    report_parasitic_annotation
    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    foreach {name side} {setup max hold min} {
        puts "slack $name [sta::time_sta_ui [sta::worst_slack_cmd $side]]"
    }
    exit 0
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "trim_search.tcl: $message"
    exit 1
}

proc read_text {file} {
    if {[catch {open $file} channel]} { fail "$file was not written" }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}

set start [clock seconds]
set logs  [file join $work_dir logs sky130hd trim_search base]
set make  [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
                WORK_HOME=$work_dir NUM_CORES=2]

file delete -force $work_dir
file mkdir $work_dir
set flow_log [file join $work_dir flow.log]
puts stderr "flow: stock flow running, log in $flow_log"
if {[catch {exec {*}$make finish >& $flow_log}]} {
    fail "the flow failed, see $flow_log"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Antenna violations left after routing count with the router's own.
set metrics [file join $logs 5_2_route.json]
set text    [read_text $metrics]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> violations]
        || ![regexp {"detailedroute__antenna__violating__nets":\s*(\d+)} $text -> antennas]} {
    fail "no violation count in $metrics"
}
set figures [list route_violations [expr {$violations + $antennas}]]

# One corner is loaded in each session, as at sign-off.
foreach corner {slow fast} {
    set log [file join $logs 7_timing_$corner.log]
    set ::env(TRIM_CORNER) $corner
    catch {exec {*}$make run RUN_SCRIPT=[file join $flow_dir trim_search.tcl] \
               RUN_LOG_NAME_STEM=7_timing_$corner >& /dev/null}
    set text [read_text $log]
    foreach name {setup hold} {
        if {![regexp -line "^slack $name (\\S+)\$" $text -> slack] || ![string is double -strict $slack]
                || abs($slack) > 1e3} {
            fail "no $name slack at the $corner corner, see $log"
        }
        lappend figures ${name}_slack_${corner}_ns [format %.3f $slack]
    }
}

foreach {name value} $figures { puts "$name = $value" }
puts stderr "flow: [expr {[clock seconds] - $start}] s"
