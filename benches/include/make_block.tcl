#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# make_block.tcl  Writes the monitored-block fixture from extracted cells
# ----------------------------------------------------------------------------
# tclsh make_block.tcl EXTRACTED_DIR OUT_DIR

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "make_block: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Devices of one extracted cell as {name drain gate source bulk model ad pd as ps w l}
proc read_cell {path cell} {
    set ports {}
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            if {$name ne "sky130_fd_sc_hd__$cell"} { fail "$path defines $name, not $cell" }
            set ports [string trim $rest]
        } elseif {[regexp {^X} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 12} { fail "$path: unparsed device line: $line" }
            set values {}
            foreach field [lrange $fields 6 end] {
                if {![regexp {^(ad|pd|as|ps|w|l)=([0-9.eE+-]+)$} $field -> key value]} {
                    fail "$path: unparsed parameter '$field'"
                }
                dict set values $key $value
            }
            lappend devices [list {*}[lrange $fields 0 5] \
                [dict get $values ad] [dict get $values pd] [dict get $values as] \
                [dict get $values ps] [dict get $values w] [dict get $values l]]
        } elseif {[regexp {^\.ends} $line] || $line eq "" || [string index $line 0] eq "*"} {
            continue
        } else {
            fail "$path: unparsed line: $line"
        }
    }
    if {$ports eq "" || [llength $devices] == 0} { fail "$path holds no devices" }
    return [list $ports $devices]
}

# Cell width and p-well height in um, from the layout's bounding box and n-well
proc read_geometry {path} {
    set scale 0.005
    set text [read_text $path]
    if {![regexp {string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)} $text -> x0 y0 x1 y1]} {
        fail "$path has no FIXED_BBOX"
    }
    if {![regexp {<< nwell >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> nx0 ny0 nx1 ny1]} {
        fail "$path has no n-well rectangle"
    }
    return [list [expr {($x1 - $x0) * $scale}] [expr {($ny0 - $y0) * $scale}] [expr {($y1 - $y0) * $scale}]]
}

# Junction sums of one cell: n+ on VGND, n+ on signals, p+ on VPWR, p+ on
# signals. The edge is the junction's side along the gate, one device width.
proc junctions {devices} {
    set sums [dict create]
    foreach key {n_rail n_signal p_rail p_signal} {
        foreach part {area perimeter edge} {
            dict set sums $key $part 0.0
        }
    }
    foreach device $devices {
        lassign $device name drain gate source bulk model ad pd as ps w l
        set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
        set rail [expr {$kind eq "n" ? "VGND" : "VPWR"}]
        foreach node [list $drain $source] area [list $ad $as] perimeter [list $pd $ps] {
            set key ${kind}_[expr {$node eq $rail ? "rail" : "signal"}]
            dict set sums $key area [expr {[dict get $sums $key area] + $area}]
            dict set sums $key perimeter [expr {[dict get $sums $key perimeter] + $perimeter}]
            dict set sums $key edge [expr {[dict get $sums $key edge] + $w}]
        }
    }
    return $sums
}

# Junction sums of a set of cells, as a dict of cell counts
proc lumped {counts} {
    global sums
    set total [dict create]
    foreach key {n_rail n_signal p_rail p_signal} {
        foreach part {area perimeter edge} {
            set value 0.0
            dict for {cell count} $counts {
                if {![info exists sums($cell)]} { fail "no junction sums for $cell" }
                set value [expr {$value + $count * [dict get $sums($cell) $key $part]}]
            }
            dict set total $key $part $value
        }
    }
    return $total
}

proc number {value} { return [format %.6g $value] }

# Well junctions are split into equal pieces of at most 40 um2, because one
# diode of several hundred um2 failed ngspice's operating point.
proc diode {handle name anode cathode model area perimeter} {
    set pieces [expr {max(1, int(ceil($area / 40.0)))}]
    for {set piece 1} {$piece <= $pieces} {incr piece} {
        puts $handle "${name}_$piece $anode $cathode $model area=[number [expr {$area / $pieces}]] pj=[number [expr {$perimeter / $pieces}]]"
    }
}

# Each lump is one wide kit transistor standing for many of the block's, with
# its gate on a rail, because the kit's n+ diode fails the transient as the
# supply ramps. BSIM takes w of each side's perimeter as gate edge (0.238 fF/um
# against 0.037 on the field side), so the width is half the gate-edge width
# of the junctions carried, which also gives the transistors' body capacitance.
proc lump {handle name node gate well model width area perimeter} {
    if {$width <= 0 || $area < 0 || $perimeter < 2.0 * $width} {
        fail "$name: no room for width $width in area $area and perimeter $perimeter"
    }
    set half_area [number [expr {$area / 2.0}]]
    set half_perimeter [number [expr {$perimeter / 2.0}]]
    puts $handle [format "%-22s %-5s %-5s %-5s %-6s %-28s w=%-9s l=0.15 ad=%-9s pd=%-9s as=%-9s ps=%s" \
        $name $node $gate $node $well $model [number $width] $half_area $half_perimeter $half_area $half_perimeter]
}

# Idle logic is taken with half its signal nodes and half its gates high. An
# on device has both junctions at its own rail, an off one either at its own
# rail or, for half the signal junctions, at the far rail.
proc lumps {handle prefix counts} {
    set total [lumped $counts]
    foreach {kind well model near far} {
        n WELL_N sky130_fd_pr__nfet_01v8     VSSB VDDB
        p WELL_P sky130_fd_pr__pfet_01v8_hvt VDDB VSSB
    } {
        set rail   [dict get $total ${kind}_rail]
        set signal [dict get $total ${kind}_signal]
        set near_area      [expr {[dict get $rail area] + [dict get $signal area] / 2.0}]
        set near_perimeter [expr {[dict get $rail perimeter] + [dict get $signal perimeter] / 2.0}]
        set near_width     [expr {([dict get $rail edge] + [dict get $signal edge] / 2.0) / 2.0}]
        set on_width       [expr {([dict get $rail edge] + [dict get $signal edge]) / 4.0}]
        if {$near_width <= 0} { fail "$prefix: no $kind junctions to lump" }
        set off_width      [expr {$near_width - $on_width}]
        set on_share       [expr {$on_width / $near_width}]
        lump $handle x${prefix}_${kind}_on $near $far $well $model $on_width \
            [expr {$near_area * $on_share}] [expr {$near_perimeter * $on_share}]
        lump $handle x${prefix}_${kind}_off $near $near $well $model $off_width \
            [expr {$near_area * (1.0 - $on_share)}] [expr {$near_perimeter * (1.0 - $on_share)}]
        lump $handle x${prefix}_${kind}_far $far $near $well $model [expr {[dict get $signal edge] / 4.0}] \
            [expr {[dict get $signal area] / 2.0}] [expr {[dict get $signal perimeter] / 2.0}]
    }
}

# Cell inputs tied to the rails by the bits of the instance index, clocks low,
# outputs left open. Returns the nets and the next unused bit of the index.
proc tie_nets {ports index output} {
    set nets {}
    set bit 0
    foreach port $ports {
        switch -- $port {
            VGND    { lappend nets VSSB }
            VPWR    { lappend nets VDDB }
            VNB     { lappend nets WELL_N }
            VPB     { lappend nets WELL_P }
            CLK     { lappend nets VSSB }
            X - Y - Q { lappend nets $output }
            default {
                lappend nets [expr {($index >> $bit) & 1 ? "VDDB" : "VSSB"}]
                incr bit
            }
        }
    }
    foreach net {VSSB VDDB WELL_N WELL_P} {
        if {$net ni $nets} { fail "ports '$ports' have no $net" }
    }
    if {$output ni $nets} { fail "ports '$ports' have no output" }
    return [list $nets $bit]
}

proc common {handle} {
    global pwell_area pwell_perimeter cell_area block_perimeter
    puts $handle ""
    puts $handle "* rails"
    puts $handle "rvdd VDD VDDB 2"
    puts $handle "rvss VSS VSSB 2"
    puts $handle "cdecouple VDDB VSSB 2p"
    puts $handle ""
    puts $handle "* wells"
    diode $handle dpwell WELL_N WELL_P block_pwell_dnw $pwell_area $pwell_perimeter
    diode $handle dsubstrate VSS WELL_P block_dnw_substrate $cell_area $block_perimeter
    puts $handle ""
    puts $handle "* strike sites: an off NMOS drain held high, an off PMOS drain held low"
    puts $handle "xstrike_n VSSB VSSB WELL_N WELL_P VDDB NDRAIN block_inv_2"
    puts $handle "xstrike_p VDDB VSSB WELL_N WELL_P VDDB PDRAIN block_inv_2"
}

# The procedures alone are loaded when the script is sourced by a test.
if {[info script] ne $::argv0} {
    return
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh make_block.tcl EXTRACTED_DIR OUT_DIR"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
lassign $argv extracted out
file mkdir $out
set magdir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ----------------------------------------------------------------------------
# Block contents
# ----------------------------------------------------------------------------
set mix {
    dfxtp_1  48
    nand2_1  64
    nor2_1   48
    inv_2    48
    a21oi_1  24
    mux2_1   24
}
set extra_cells {xnor2_1 clkbuf_4 inv_1}
set rows      8
set lfsr_bits 32
set lfsr_seed 0xACE1ACE1
set lfsr_taps {32 22 2 1}

# ----------------------------------------------------------------------------
# Read every cell
# ----------------------------------------------------------------------------
set cells [concat [dict keys $mix] $extra_cells]
foreach cell $cells {
    lassign [read_cell $extracted/$cell.spice $cell] ports($cell) devices($cell)
    set geometry($cell) [read_geometry $magdir/sky130_fd_sc_hd__$cell.mag]
    set sums($cell) [junctions $devices($cell)]
}

# ----------------------------------------------------------------------------
# Cell netlists with junctions
# ----------------------------------------------------------------------------
set banner "* [string repeat - 76]"
set handle [open $out/block_cells.sp w]
puts $handle $banner
puts $handle "* block_cells.sp  Monitored cells with extracted junctions"
puts $handle $banner
puts $handle "* Generated by make_block.tcl from Magic extraction of the kit's layouts."
puts $handle "* Do not edit: run make fixture."
foreach cell $cells {
    puts $handle ""
    puts $handle ".subckt block_$cell $ports($cell)"
    foreach device $devices($cell) {
        lassign $device name drain gate source bulk model ad pd as ps w l
        puts $handle "$name $drain $gate $source $bulk $model w=$w l=$l ad=$ad pd=$pd as=$as ps=$ps"
    }
    puts $handle ".ends block_$cell"
}

# Seeded flip-flops for the workload. A small capacitor to a rail on each
# slave latch node decides the latch as the supply ramps, so the register
# powers up at its seed.
foreach value {0 1} {
    set near [expr {$value ? "VPWR" : "VGND"}]
    set far  [expr {$value ? "VGND" : "VPWR"}]
    puts $handle ""
    puts $handle ".subckt block_dfxtp_1_seed$value $ports(dfxtp_1)"
    puts $handle "xflop $ports(dfxtp_1) block_dfxtp_1"
    puts $handle "cstore xflop.a_891_413# $near 2f"
    puts $handle "coutput xflop.a_1059_315# $far 2f"
    puts $handle ".ends block_dfxtp_1_seed$value"
}
close $handle

# ----------------------------------------------------------------------------
# Block totals
# ----------------------------------------------------------------------------

set cell_area 0.0
set pwell_area 0.0
set width 0.0
dict for {cell count} $mix {
    lassign $geometry($cell) cell_width pwell_height height
    set cell_area  [expr {$cell_area + $count * $cell_width * $height}]
    set pwell_area [expr {$pwell_area + $count * $cell_width * $pwell_height}]
    set width      [expr {$width + $count * $cell_width}]
}
set row_width [expr {$width / $rows}]
set block_height [expr {$rows * $height}]

# Rows are flipped in pairs, so p-wells merge into rows/2 strips
set pwell_perimeter [expr {($rows / 2) * 2.0 * ($row_width + 2.0 * $pwell_height)}]
set block_perimeter [expr {2.0 * ($row_width + $block_height)}]

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

set handle [open $out/monitored_block.sp w]
puts $handle $banner
puts $handle "* monitored_block.sp  Well load of the 256-cell block"
puts $handle $banner
puts $handle "* Generated by make_block.tcl from Magic extraction of the kit's layouts."
puts $handle "* Do not edit: run make fixture."
puts $handle "*"
puts $handle [format "* %-28s %10s" "cells" 256]
puts $handle [format "* %-28s %10.1f um2" "cell area" $cell_area]
puts $handle [format "* %-28s %10.1f um2" "p-well area" $pwell_area]
puts $handle [format "* %-28s %10.1f um" "p-well perimeter" $pwell_perimeter]
puts $handle [format "* %-28s %10.1f um, %d rows" "row width" $row_width $rows]
set idle [lumped [dict replace $mix inv_2 [expr {[dict get $mix inv_2] - 2}]]]
foreach key {n_rail n_signal p_rail p_signal} {
    puts $handle [format "* %-28s %10.2f um2 %10.2f um %10.2f um gate edge" "$key junctions" \
        [dict get $idle $key area] [dict get $idle $key perimeter] [dict get $idle $key edge]]
}
puts $handle ""
puts $handle ".include block_cells.sp"
puts $handle ""
puts $handle "* Well junctions: the kit's p-well to deep n-well and substrate to deep n-well"
puts $handle "* diodes with their 900 pohm series resistance left out. With it, ngspice"
puts $handle "* holds a 1e12 S branch beside femtofarads and the well wanders by volts."
puts $handle ".model block_pwell_dnw d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758"
puts $handle "+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157"
puts $handle "+ ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791"
puts $handle "+ eg=1.17 xti=3.0 tref=30"
puts $handle ".model block_dnw_substrate d level=3 tlevc=1 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348"
puts $handle "+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157"
puts $handle "+ ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791"
puts $handle "+ eg=1.17 xti=1.0 tref=30"

# idle block
puts $handle ""
puts $handle $banner
puts $handle "* Idle block"
puts $handle $banner
puts $handle ".subckt monitored_block VDD VSS WELL_N WELL_P NDRAIN PDRAIN"
common $handle
puts $handle ""
puts $handle "* the other 254 cells as wide transistors, half of them on, each w half"
puts $handle "* the gate edge of its junctions"
lumps $handle idle [dict replace $mix inv_2 [expr {[dict get $mix inv_2] - 2}]]
puts $handle ".ends monitored_block"

# workload block
set nands [expr {$lfsr_bits / 2}]

# The taps and the clock buffer come on top of the mix, so the lumps give up
# their share and both blocks load the wells alike.
set rest [dict replace $mix \
    dfxtp_1  [expr {[dict get $mix dfxtp_1] - $lfsr_bits}] \
    nand2_1  [expr {[dict get $mix nand2_1] - $nands}] \
    inv_2    [expr {[dict get $mix inv_2] - 2}] \
    xnor2_1  -3 \
    clkbuf_4 -1]
puts $handle ""
puts $handle $banner
puts $handle "* Block running the LFSR workload"
puts $handle $banner
puts $handle ".subckt monitored_block_lfsr VDD VSS WELL_N WELL_P NDRAIN PDRAIN CLK"
common $handle
puts $handle ""
puts $handle "* clock tree"
puts $handle "xclock CLK VSSB WELL_N WELL_P VDDB CLKB block_clkbuf_4"
puts $handle ""
puts $handle "* feedback, taps [join $lfsr_taps {, }]"
lassign $lfsr_taps t1 t2 t3 t4
puts $handle "xtap_a Q$t1 Q$t2 VSSB WELL_N WELL_P VDDB TAP_A block_xnor2_1"
puts $handle "xtap_b Q$t3 Q$t4 VSSB WELL_N WELL_P VDDB TAP_B block_xnor2_1"
puts $handle "xtap_c TAP_A TAP_B VSSB WELL_N WELL_P VDDB Q0 block_xnor2_1"
puts $handle ""
puts $handle "* shift register"
for {set bit 1} {$bit <= $lfsr_bits} {incr bit} {
    set value [expr {($lfsr_seed >> ($lfsr_bits - $bit)) & 1}]
    puts $handle "xflop$bit CLKB Q[expr {$bit - 1}] VSSB WELL_N WELL_P VDDB Q$bit block_dfxtp_1_seed$value"
}
puts $handle ""
puts $handle "* fanout"
for {set pair 0} {$pair < $nands} {incr pair} {
    set a [expr {2 * $pair + 1}]
    puts $handle "xfanout$pair Q$a Q[expr {$a + 1}] VSSB WELL_N WELL_P VDDB FANOUT$pair block_nand2_1"
}
puts $handle ""
puts $handle "* the other cells less the taps and clock buffer, as in the idle block"
lumps $handle rest $rest
puts $handle ".ends monitored_block_lfsr"
close $handle

# ----------------------------------------------------------------------------
# Block with every cell at transistor level
# ----------------------------------------------------------------------------

set handle [open $out/block_transistors.sp w]
puts $handle $banner
puts $handle "* block_transistors.sp  The 256-cell block at transistor level"
puts $handle $banner
puts $handle "* Generated by make_block.tcl from Magic extraction of the kit's layouts."
puts $handle "* Do not edit: run make fixture. Include it after monitored_block.sp, which"
puts $handle "* holds the cells and the well models."
puts $handle ""
puts $handle ".subckt monitored_block_transistors VDD VSS WELL_N WELL_P NDRAIN PDRAIN"
common $handle
dict for {cell count} [dict replace $mix inv_2 [expr {[dict get $mix inv_2] - 2}]] {
    puts $handle ""
    puts $handle "* $cell"
    for {set index 0} {$index < $count} {incr index} {
        lassign [tie_nets $ports($cell) $index OUT_${cell}_$index] nets bit
        set subckt block_$cell
        if {$cell eq "dfxtp_1"} {
            append subckt _seed[expr {($index >> $bit) & 1}]
        }
        puts $handle "x${cell}_$index $nets $subckt"
    }
}
puts $handle ".ends monitored_block_transistors"
close $handle
puts "make_block: wrote block_cells.sp, monitored_block.sp and block_transistors.sp in $out"
