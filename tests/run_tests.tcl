#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_tests.tcl  Tests of the project's own scripts
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases $here/cases
source $root/benches/include/make_block.tcl

# A failure raises an error here, so that a test can catch it
proc fail {message} {
    error $message
}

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

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# Lumps of a set of cells, as a dict from device name to its nodes and values
proc read_lumps {prefix counts} {
    set path [file join [pwd] build_tests_lumps.sp]
    set handle [open $path w]
    set status [catch {lumps $handle $prefix $counts} message]
    close $handle
    set text [read_text $path]
    file delete $path
    if {$status} { error $message }
    set devices [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set entry [dict create nodes [lrange $fields 1 4] model [lindex $fields 5]]
        foreach field [lrange $fields 6 end] {
            lassign [split $field =] key value
            dict set entry $key $value
        }
        dict set devices [lindex $fields 0] $entry
    }
    return $devices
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

set inverter [junctions $devices]
check "n+ on VGND, area"        {[near [dict get $inverter n_rail area] 0.81]}
check "n+ on VGND, perimeter"   {[near [dict get $inverter n_rail perimeter] 4.9]}
check "n+ on signals, area"     {[near [dict get $inverter n_signal area] 0.25]}
check "n+ on signals, perimeter" {[near [dict get $inverter n_signal perimeter] 2.1]}
check "p+ on VPWR, area"        {[near [dict get $inverter p_rail area] 0.5]}
check "p+ on VPWR, perimeter"   {[near [dict get $inverter p_rail perimeter] 3.0]}
check "p+ on signals, area"     {[near [dict get $inverter p_signal area] 0.3]}
check "p+ on signals, perimeter" {[near [dict get $inverter p_signal perimeter] 2.0]}

# gate edges: one device width on each junction
check "n+ on VGND, gate edge"    {[near [dict get $inverter n_rail edge] 1.3]}
check "p+ on signals, gate edge" {[near [dict get $inverter p_signal edge] 1.0]}

lassign [read_cell $cases/nor2_1.spice nor2_1] ports devices
set sums(nor2_1) [junctions $devices]
check "series stack, rail edge"   {[near [dict get $sums(nor2_1) p_rail edge] 1.0]}
check "series stack, signal edge" {[near [dict get $sums(nor2_1) p_signal edge] 2.8]}

# ----------------------------------------------------------------------------
# Lumps of four stand-in cells
# ----------------------------------------------------------------------------

if {[catch {read_lumps test {nor2_1 4}} lumps]} {
    puts "lumps: $lumps"
    set lumps [dict create]
}
check "six lumps" {[dict size $lumps] == 6}
if {[dict size $lumps] != 6} {
    puts "$passed passed, $failed failed"
    exit 1
}
check "n on: nodes"  {[dict get $lumps xtest_n_on nodes] eq "VSSB VDDB VSSB WELL_N"}
check "n off: nodes" {[dict get $lumps xtest_n_off nodes] eq "VSSB VSSB VSSB WELL_N"}
check "n far: nodes" {[dict get $lumps xtest_n_far nodes] eq "VDDB VSSB VDDB WELL_N"}
check "p on: nodes"  {[dict get $lumps xtest_p_on nodes] eq "VDDB VSSB VDDB WELL_P"}
check "p off: nodes" {[dict get $lumps xtest_p_off nodes] eq "VDDB VDDB VDDB WELL_P"}
check "p far: nodes" {[dict get $lumps xtest_p_far nodes] eq "VSSB VDDB VSSB WELL_P"}
check "n on: width"  {[near [dict get $lumps xtest_n_on w] 2.3 1e-5]}
check "n off: width" {[near [dict get $lumps xtest_n_off w] 1.15 1e-5]}
check "p on: width"  {[near [dict get $lumps xtest_p_on w] 3.8 1e-5]}
check "p far: width" {[near [dict get $lumps xtest_p_far w] 2.8 1e-5]}
check "n on: drain area"      {[near [dict get $lumps xtest_n_on ad] 0.567667 1e-5]}
check "n far: drain area"     {[near [dict get $lumps xtest_n_far ad] 0.1755 1e-5]}
check "p on: drain perimeter" {[near [dict get $lumps xtest_p_on pd] 7.90083 1e-5]}
check "p off: drain area"     {[near [dict get $lumps xtest_p_off ad] 0.20625 1e-5]}

# every gate edge and every um2 of n+ once
set edge 0.0
set area 0.0
foreach name {xtest_n_on xtest_n_off xtest_n_far} {
    set edge [expr {$edge + 2.0 * [dict get $lumps $name w]}]
    set area [expr {$area + [dict get $lumps $name ad] + [dict get $lumps $name as]}]
}
check "n lumps keep the gate edge" {[near $edge 9.2 1e-5]}
check "n lumps keep the area"      {[near $area 2.054 1e-5]}

check "unknown cell fails" {[catch {read_lumps test {nor2_1 4 xnor2_1 1}} message] && [string match "*no junction sums*" $message]}
check "negative count fails" {[catch {read_lumps test {nor2_1 -1}} message] && [string match "*no*" $message]}

# ----------------------------------------------------------------------------
# Input ties of the all-transistor block
# ----------------------------------------------------------------------------

lassign [tie_nets {CLK D VGND VNB VPB VPWR Q} 1 out] nets bit
check "flip-flop: clock low, D high" {$nets eq "VSSB VDDB VSSB WELL_N WELL_P VDDB out"}
check "flip-flop: one input bit"     {$bit == 1}
lassign [tie_nets {A1 A2 B1 VGND VNB VPB VPWR Y} 5 out] nets bit
check "a21oi: inputs from index 5" {$nets eq "VDDB VSSB VDDB VSSB WELL_N WELL_P VDDB out"}
check "a21oi: three input bits"    {$bit == 3}
check "ports without an output fail" {[catch {tie_nets {A VGND VNB VPB VPWR Z} 0 out} message] && [string match "*no output*" $message]}
check "ports without a well fail"    {[catch {tie_nets {A VGND VPB VPWR Y} 0 out} message] && [string match "*no WELL_N*" $message]}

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
