#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_deck.tcl  Runs one bench deck at one corner, outside sign-off
# ----------------------------------------------------------------------------
# tclsh scripts/run_deck.tcl DECK CORNER FOLDER

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Figures printed as "name = number" in an ngspice log, in order
proc log_figures {path} {
    if {![file readable $path]} {
        error "run_deck: cannot read the log $path"
    }
    set input [open $path]
    set text [read $input]
    close $input
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    if {[llength $figures] == 0} {
        error "run_deck: no figure printed in $path"
    }
    return $figures
}

# The procedures alone are loaded when the script is sourced by a test.
if {[info script] ne $::argv0} {
    return
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/run_deck.tcl DECK CORNER FOLDER"
    exit 2
}
lassign $argv deck corner folder
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "run_deck: PDK_ROOT is not set"
    exit 1
}
set root [file dirname [file dirname [file normalize [info script]]]]
set combined $::env(PDK_ROOT)/sky130A/libs.tech/combined

# ----------------------------------------------------------------------------
# Corners of the specification
# ----------------------------------------------------------------------------

#                   process  vdd   temp  res      cap
set corners {
    tt_1v80_27c     {tt      1.80  27    typical  typical}
    ss_1v62_m40c    {ss      1.62  -40   high     high}
    ff_1v98_105c    {ff      1.98  105   low      low}
}
if {![dict exists $corners $corner]} {
    puts stderr "run_deck: unknown corner $corner (known: [dict keys $corners])"
    exit 1
}
lassign [dict get $corners $corner] process vdd temp res cap

# ----------------------------------------------------------------------------
# Wrapper deck
# ----------------------------------------------------------------------------

file mkdir $folder
set folder [file normalize $folder]
set cells {}
foreach block {sense_n sense_p bias inject_n inject_p} {
    lappend cells ".include $root/spice/$block.sp"
}
set handle [open $folder/run.sp w]
puts $handle "* [file tail $deck] at $corner"
puts $handle ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach part [list parameters_fet_$process parameters_res_[expr {$res eq "typical" ? "nom" : $res}] \
                  parameters_cap_[expr {$cap eq "typical" ? "nom" : $cap}] \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts $handle ".include $combined/continuous/$part.spice"
}
puts $handle ".include $combined/corners/$process.spice"
puts $handle ".include $combined/corners/$process/specialized_cells.spice"
puts $handle ".include $combined/rescap/res_${res}__cap_${cap}.spice"
puts $handle ".include $combined/rescap/res_${res}__cap_${cap}__lin.spice"
puts $handle ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
puts $handle ".temp $temp"
puts $handle [join $cells \n]
puts $handle ".param vdd=$vdd"

# The deck's title line is dropped, and its relative includes made absolute.
set text [read [set input [open $deck]]]
close $input
set body [join [lrange [split $text \n] 1 end] \n]
set deck_folder [file dirname [file normalize $deck]]
regsub -all -line {^(\.include\s+)(?!/)(\S+)} $body "\\1$deck_folder/\\2" body
regsub -all -line {^\.param\s+vdd\s*=.*$} $body "" body
puts $handle $body
close $handle

# The kit's devices need ngspice's HSPICE compatibility for nf against W.
set init [open $folder/.spiceinit w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

set log $folder/run.log
if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp" > $log 2>@1} message]} {
    puts stderr "run_deck: ngspice failed, see $log"
    exit 1
}
if {[catch {log_figures $log} figures]} {
    puts stderr $figures
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
