#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_logic.tcl  Icarus runs of the logic bench and reset test
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

set runs {
    bench {
        top     logic_bench
        sources {rtl/trim_search.sv model/tbics.sv tests/logic/logic_bench.sv}
        figures {cases failures}
    }
    reset {
        top     reset_test
        sources {rtl/trim_search.sv tests/logic/reset_test.sv}
        figures {unknown_outputs}
    }
}

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

if {[llength $argv] ni {1 2} || ![dict exists $runs [lindex $argv 0]]} {
    fail "usage: tclsh tests/logic/run_logic.tcl [join [dict keys $runs] |] ?build folder?"
}
set run [dict get $runs [lindex $argv 0]]
set build [expr {[llength $argv] == 2 ? [lindex $argv 1] : "build/logic"}]
set top [dict get $run top]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed or not on PATH"
    }
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

cd $root
file mkdir $build

set sources [dict get $run sources]
foreach source $sources {
    if {![file isfile $source]} {
        fail "$source is missing"
    }
}

if {[catch {exec iverilog -g2012 -o $build/$top.vvp {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog could not compile $top"
}

# vvp's exit status is read from the error code, because exec also raises an
# error on anything written to stderr.
set status [catch {exec vvp -n $build/$top.vvp 2>@1} output options]
set log [open $build/$top.log w]
puts $log $output
close $log
puts $output
if {$status} {
    set code [lindex [dict get $options -errorcode] 0]
    fail "vvp stopped on $top ($code), see $build/$top.log"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach name [dict get $run figures] {
    set values [regexp -all -inline -line "^$name = (-?\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "$top printed [expr {[llength $values] / 2}] lines '$name = N', expected one"
    }
}
