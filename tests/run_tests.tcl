#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_tests.tcl  Tests of the project's own scripts
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases $here/cases
source $root/benches/include/make_block.tcl

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# Runs make_block.tcl as the Makefile does, and returns its exit code and output
proc run_make_block {extracted} {
    global root
    set out [file join [pwd] build_tests_out]
    set status [catch {exec tclsh $root/benches/include/make_block.tcl $extracted $out 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    file delete -force $out
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Junction sums of a known cell
# ----------------------------------------------------------------------------

lassign [read_cell $cases/inv_2.spice inv_2] ports devices
check "ports read in order" {$ports eq "A VGND VNB VPB VPWR Y"}
check "three devices read" {[llength $devices] == 3}

set sums [junctions $devices]
check "n+ on VGND, area"        {[near [dict get $sums n_rail area] 0.81]}
check "n+ on VGND, perimeter"   {[near [dict get $sums n_rail perimeter] 4.9]}
check "n+ on signals, area"     {[near [dict get $sums n_signal area] 0.25]}
check "n+ on signals, perimeter" {[near [dict get $sums n_signal perimeter] 2.1]}
check "p+ on VPWR, area"        {[near [dict get $sums p_rail area] 0.5]}
check "p+ on VPWR, perimeter"   {[near [dict get $sums p_rail perimeter] 3.0]}
check "p+ on signals, area"     {[near [dict get $sums p_signal area] 0.3]}
check "p+ on signals, perimeter" {[near [dict get $sums p_signal perimeter] 2.0]}

# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

lassign [read_geometry $cases/cell.mag] width pwell height
check "cell width in um"        {[near $width 4.6]}
check "p-well height in um"     {[near $pwell 1.305]}
check "cell height in um"       {[near $height 2.72]}

# ----------------------------------------------------------------------------
# Bad input must fail
# ----------------------------------------------------------------------------

lassign [run_make_block $cases/no_such_folder] code output
check "missing extraction fails" {$code != 0 && [string match "*cannot read*" $output]}

lassign [run_make_block $cases/garbled] code output
check "garbled extraction fails" {$code != 0 && [string match "*unparsed*" $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
