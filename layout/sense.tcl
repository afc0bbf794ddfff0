# ---------------------------------------------------------------------------
# sense.tcl  Magic layout of the sensor pair: sense_n, then sense_p
# ---------------------------------------------------------------------------

# One script draws both latches with their trim arrays from the kit's device
# generators and writes LAYOUT_OUT/sense_n.gds and LAYOUT_OUT/sense_p.gds.
# Each sensor has its own section and its own procedures (sense_n_*,
# sense_p_*); the globals of the first section are cleared before the second,
# so that no value of one drawing reaches the other.

set sense_globals [info globals]
set sense_globals [concat $sense_globals sense_globals]

# ---------------------------------------------------------------------------
# sense_n  Layout of the P-well sensor with trimmed latch
# ---------------------------------------------------------------------------

drc off
units microns
set sense_n_out $::env(LAYOUT_OUT)

# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------

set track_pitch   0.44     ;# met2 channel tracks
set track_half    0.14
set stub_half     0.13     ;# met1 stubs, as wide as via1
set column_half   0.17     ;# met3 columns
set column_pitch  0.725    ;# half the unit pitch
set unit_pitch    1.45     ;# rotated l=8 PMOS units
set device_gap    0.45     ;# diffusion to diffusion in a row
set snake_pitch   0.83     ;# res_high_po_0p35 segment pitch

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

proc sense_n_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc sense_n_square {layer x y half} {
    sense_n_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc sense_n_via1 {x y} {
    sense_n_square via1 $x $y 0.13
}

proc sense_n_via2 {x y} {
    sense_n_rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    sense_n_square via2 $x $y 0.14
}

# via1 and via2 stacked on a device terminal
proc sense_n_stack {x y} {
    sense_n_rect m1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    sense_n_rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    sense_n_via1 $x $y
    sense_n_square via2 $x $y 0.14
}

proc sense_n_stub {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    sense_n_rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# One definition per size, placed by its origin with getcell.
proc sense_n_def {model w l nf} {
    global sense_n_defs
    set key "$model $w $l $nf"
    if {[info exists sense_n_defs($key)]} {return $sense_n_defs($key)}
    box values 0 0 0 0
    set name "sense_n_def[array size sense_n_defs]"
    if {$model eq "res"} {
        lassign [list $w $l] segments length
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
            w 0.35 l $length nx $segments snake 1 guard 0
    } elseif {$model eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
    }
    set sense_n_defs($key) [instance list celldef $name]
    select cell $name
    delete
    return $sense_n_defs($key)
}

proc sense_n_put {def inst x y {orient 0}} {
    if {$orient eq "0"} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    identify $inst
}

# Gate contact distance and the shift that centres the one-contact device.
proc sense_n_gate_offset {model} {
    if {[string match p* $model]} {return 0.32}
    return 0.275
}

proc sense_n_shift {model} {
    if {[string match p* $model]} {return -0.18}
    return -0.155
}

# ---------------------------------------------------------------------------
# Rows of unrotated devices
# ---------------------------------------------------------------------------

# A device entry is {instance model w l nf drain gate source options}.
# Options: tie (drain to gate in met1), dummy (all terminals to source),
# nod (no drain stub), nog (no gate stub), gap N (extra space before).
proc sense_n_row {row x0 ybottom devices {orient 0}} {
    global row_info term device_gap
    set sign [expr {$orient eq "v" ? -1 : 1}]
    set low 1e9
    foreach entry $devices {
        lassign $entry inst model w
        set shift [sense_n_shift $model]
        if {$sign > 0} {
            set low [expr {min($low, $shift - $w / 2.0 - 0.13)}]
        } else {
            set low [expr {min($low, -($shift + $w / 2.0 + [sense_n_gate_offset $model] + 0.19))}]
        }
    }
    set y [expr {round(($ybottom - $low) * 200) / 200.0}]
    set x $x0
    set bottom 1e9
    set top -1e9
    set ds_side [expr {$sign > 0 ? "down" : "up"}]
    set gate_side [expr {$sign > 0 ? "up" : "down"}]
    foreach entry $devices {
        lassign $entry inst model w l nf drain gate source options
        set gap 0
        if {[dict exists $options gap]} {set gap [dict get $options gap]}
        if {$nf == 1} {
            set half [expr {$l / 2.0 + 0.29}]
        } else {
            set half [expr {$l + 0.435}]
        }
        set x [expr {$x + $gap + $half}]
        set cx [expr {round($x * 200) / 200.0}]
        sense_n_put [sense_n_def $model $w $l $nf] $inst $cx $y $orient
        set shift [sense_n_shift $model]
        set sy [expr {$y + $sign * $shift}]
        set gy [expr {$y + $sign * ($shift + $w / 2.0 + [sense_n_gate_offset $model])}]
        set edge [expr {$sy - $sign * ($w / 2.0 + 0.13)}]
        set bottom [expr {min($bottom, $edge, $gy - 0.19)}]
        set top [expr {max($top, $edge, $gy + 0.19)}]
        if {$nf == 1} {
            set dx [expr {$cx - $l / 2.0 - 0.145}]
            set sx [expr {$cx + $l / 2.0 + 0.145}]
            set pins [list d $drain $dx $sy s $source $sx $sy g $gate $cx $gy]
        } else {
            # two fingers: the middle strip is the drain
            set pitch [expr {$l + 0.29}]
            set pins [list d $drain $cx $sy \
                s $source [expr {$cx - $pitch}] $sy s $source [expr {$cx + $pitch}] $sy \
                g $gate [expr {$cx - $pitch / 2.0}] $gy g $gate [expr {$cx + $pitch / 2.0}] $gy]
        }
        foreach {pin net px py} $pins {
            if {$pin eq "d" && ([dict exists $options nod] || [dict exists $options dummy])} {continue}
            if {$pin eq "g" && ([dict exists $options nog] || [dict exists $options dummy])} {continue}
            set side [expr {$pin eq "g" ? $gate_side : $ds_side}]
            lappend term($row,$side) [list $net $px $py $inst]
        }
        set dx [expr {$cx - $l / 2.0 - 0.145}]
        set sx [expr {$cx + $l / 2.0 + 0.145}]
        set gpad [expr {$gy + $sign * 0.115}]
        if {[dict exists $options tie]} {
            # drain strip over to the gate contact
            sense_n_rect m1 [expr {$dx - 0.115}] $sy [expr {$dx + 0.115}] $gpad
            sense_n_rect m1 [expr {$dx - 0.115}] [expr {$gy - 0.115}] $cx [expr {$gy + 0.115}]
        }
        if {[dict exists $options dummy]} {
            set foot [expr {$sy - $sign * ($w / 2.0 + 0.25)}]
            set inner [expr {$sy - $sign * ($w / 2.0 + 0.02)}]
            sense_n_rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $gpad
            sense_n_rect m1 $cx [expr {$gy - 0.115}] [expr {$sx + 0.115}] [expr {$gy + 0.115}]
            sense_n_rect m1 [expr {$dx - 0.115}] $foot [expr {$dx + 0.115}] $sy
            sense_n_rect m1 [expr {$dx - 0.115}] $foot [expr {$sx + 0.115}] $inner
            sense_n_rect m1 [expr {$sx - 0.115}] $foot [expr {$sx + 0.115}] $sy
        }
        set x [expr {$x + $half + $device_gap}]
    }
    dict set row_info $row [list $x0 $x $bottom $top]
    puts "row $row x $x0 .. $x y $bottom .. $top"
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# Tracks of a channel run away from its row: down below it, up above it.
proc sense_n_channel {channel row side assign {pitch 0}} {
    global row_info channels track_pitch
    if {$pitch == 0} {set pitch $track_pitch}
    lassign [dict get $row_info $row] x0 x1 bottom top
    if {$side eq "down"} {
        set y0 [expr {$bottom - 0.35}]
        set step -$pitch
    } else {
        set y0 [expr {$top + 0.35}]
        set step $pitch
    }
    set tracks 0
    foreach {net index} $assign {set tracks [expr {max($tracks, $index + 1)}]}
    set far [expr {$y0 + $step * ($tracks - 1)}]
    dict set channels $channel [list $row $side $y0 $step $assign $far]
    puts "channel $channel tracks $tracks y $y0 .. $far"
    return [expr {$far + ($side eq "down" ? -0.3 : 0.3)}]
}

proc sense_n_track_y {channel net} {
    global channels
    lassign [dict get $channels $channel] row side y0 step assign
    if {![dict exists $assign $net]} {error "net $net has no track in channel $channel"}
    return [expr {$y0 + $step * [dict get $assign $net]}]
}

# Stubs and via1 for every terminal of a row that faces the channel.
proc sense_n_connect {channel row side} {
    global channels term segment stubs straps
    foreach t $term($row,$side) {
        lassign $t net px py inst
        if {[dict exists $straps $channel,$net]} {
            # the terminal lands on the li strap through one mcon
            set sy [dict get $straps $channel,$net]
            sense_n_stub $px $py [expr {$sy + ($py > $sy ? -0.145 : 0.145)}]
            sense_n_square mcon $px $sy 0.085
            continue
        }
        set ty [sense_n_track_y $channel $net]
        set end [expr {$side eq "down" ? $ty - 0.18 : $ty + 0.18}]
        sense_n_stub $px $py $end
        sense_n_via1 $px $ty
        lappend segment($channel,$net) $px
        lappend stubs($channel) [list $net $px [expr {min($py, $end)}] [expr {max($py, $end)}]]
    }
}

# Stubs of two rows that share a channel must not meet.
proc sense_n_check_stubs {} {
    global stubs
    foreach channel [array names stubs] {
        set list $stubs($channel)
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] net x y1 y2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] net2 x2 z1 z2
                if {$net ne $net2 && abs($x - $x2) < 0.41 && $y1 < $z2 + 0.14 && $z1 < $y2 + 0.14} {
                    puts "STUB CLASH $channel $net $x with $net2 $x2"
                }
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

# A column joins the channels it names; extra ends are {x y} pairs on met3.
proc sense_n_column {net k channel_list {ends {}}} {
    global column_x0 column_pitch columns segment
    if {[string match x* $k]} {
        set x [string range $k 1 end]
    } else {
        set x [expr {$column_x0 + $column_pitch * $k}]
    }
    set ys {}
    foreach channel $channel_list {
        set ty [sense_n_track_y $channel $net]
        lappend segment($channel,$net) $x
        sense_n_via2 $x $ty
        lappend ys $ty
    }
    foreach y $ends {lappend ys $y}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$y2 - $y1 < 0.8} {set y2 [expr {$y1 + 0.8}]}
    sense_n_rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    lappend columns [list $net $x $y1 $y2]
    return $x
}

proc sense_n_check_columns {} {
    global columns
    set n [llength $columns]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $columns $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $columns $j] net2 x2 z1 z2
            if {$net eq $net2} continue
            if {abs($x - $x2) < 0.64 && $y1 < $z2 + 0.3 && $z1 < $y2 + 0.3} {
                puts "COLUMN CLASH $net $x ($y1 $y2) with $net2 $x2 ($z1 $z2)"
            }
        }
    }
}

# A switching column runs on met4 over a grounded met3 strip, so that it
# couples neither to the met3 columns beside it nor to the tracks it crosses.
proc sense_n_shielded {net k channel_list {ends {}}} {
    global column_x0 column_pitch columns segment shielded
    set x [expr {$column_x0 + $column_pitch * $k}]
    set ys {}
    foreach channel $channel_list {
        set ty [sense_n_track_y $channel $net]
        lappend segment($channel,$net) $x
        sense_n_via2 $x $ty
        lappend ys $ty
    }
    foreach y $ends {lappend ys $y}

    # landing pads, tall enough for the met3 area rule
    foreach y $ys {
        sense_n_via3 $x $y
        sense_n_rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    }

    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$y2 - $y1 < 0.8} {set y2 [expr {$y1 + 0.8}]}
    sense_n_rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend columns [list $net $x $y1 $y2]
    lappend shielded [list $net $x $y1 $y2 $ys]
    return $x
}

# Supply points a strip can tie to: the supply tracks it crosses, else a tap
# or ring strip on met1. Every strip ties to one supply only.
proc sense_n_ties {p1 p2} {
    global channels taps
    set ties {}
    foreach channel [dict keys $channels] {
        lassign [dict get $channels $channel] row side y0 step assign
        foreach supply {VSS VDD} {
            if {![dict exists $assign $supply]} continue
            set ty [expr {$y0 + $step * [dict get $assign $supply]}]
            if {$ty > $p1 + 0.2 && $ty < $p2 - 0.2} {lappend ties [list $channel $supply $ty]}
        }
    }
    if {[llength $ties] == 0} {
        foreach {supply ty} $taps {
            if {$ty > $p1 + 0.2 && $ty < $p2 - 0.2} {lappend ties [list tap $supply $ty]}
        }
    }
    set supply [lindex $ties 0 1]
    return [lmap tie $ties {expr {[lindex $tie 1] eq $supply ? $tie : [continue]}}]
}

# The strips break 0.61 um either side of every landing. A strip with
# nothing to tie to is left out rather than left floating.
proc sense_n_shields {} {
    global shielded segment
    foreach entry $shielded {
        lassign $entry net x y1 y2 landings
        set pieces [list [list $y1 $y2]]
        foreach ty $landings {
            set next {}
            foreach piece $pieces {
                lassign $piece p1 p2
                if {$ty + 0.61 <= $p1 || $ty - 0.61 >= $p2} {
                    lappend next $piece
                    continue
                }
                if {$ty - 0.61 > $p1} {lappend next [list $p1 [expr {$ty - 0.61}]]}
                if {$ty + 0.61 < $p2} {lappend next [list [expr {$ty + 0.61}] $p2]}
            }
            set pieces $next
        }
        foreach piece $pieces {
            lassign $piece p1 p2
            if {$p2 - $p1 < 0.6} continue
            set ties [sense_n_ties $p1 $p2]
            if {[llength $ties] == 0} continue
            sense_n_rect m3 [expr {$x - 0.2}] $p1 [expr {$x + 0.2}] $p2
            foreach tie $ties {
                lassign $tie channel supply ty
                if {$channel eq "tap"} {
                    sense_n_stack $x $ty
                } else {
                    sense_n_via2 $x $ty
                    lappend segment($channel,$supply) $x
                }
            }
        }
    }
}

# Track segments, checked for overlap on each track.
proc sense_n_segments {} {
    global channels segment track_half
    foreach channel [dict keys $channels] {
        lassign [dict get $channels $channel] row side y0 step assign
        set used {}
        foreach {net index} $assign {
            if {![info exists segment($channel,$net)]} {
                puts "EMPTY TRACK $channel $net"
                continue
            }
            set xs $segment($channel,$net)
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set ty [expr {$y0 + $step * $index}]
            sense_n_rect m2 $x1 [expr {$ty - $track_half}] $x2 [expr {$ty + $track_half}]
            foreach other $used {
                lassign $other onet oindex ox1 ox2
                if {$oindex == $index && $x1 < $ox2 + 0.2 && $ox1 < $x2 + 0.2} {
                    puts "TRACK CLASH $channel track $index $net ($x1 $x2) with $onet ($ox1 $ox2)"
                }
            }
            lappend used [list $net $index $x1 $x2]
        }
    }
}

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

# A tap strip: diffusion, contacts, li, mcon and met1 along its length.
proc sense_n_tap {diff contact x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    sense_n_rect $diff $x1 $y1 $x2 $y2
    if {$horizontal} {
        set yc [expr {($y1 + $y2) / 2.0}]
        sense_n_rect $contact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        sense_n_rect li [expr {$x1 + 0.04}] [expr {$yc - 0.17}] [expr {$x2 - 0.04}] [expr {$yc + 0.17}]
        sense_n_rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        sense_n_rect m1 [expr {$x1 + 0.04}] [expr {$yc - 0.2}] [expr {$x2 - 0.04}] [expr {$yc + 0.2}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        sense_n_rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        sense_n_rect li [expr {$xc - 0.17}] [expr {$y1 + 0.04}] [expr {$xc + 0.17}] [expr {$y2 - 0.04}]
        sense_n_rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        sense_n_rect m1 [expr {$xc - 0.2}] [expr {$y1 + 0.04}] [expr {$xc + 0.2}] [expr {$y2 - 0.04}]
    }
}

proc sense_n_ring {diff contact x1 y1 x2 y2 width} {
    sense_n_tap $diff $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    sense_n_tap $diff $contact $x1 [expr {$y2 - $width}] $x2 $y2
    sense_n_tap $diff $contact $x1 $y1 [expr {$x1 + $width}] $y2
    sense_n_tap $diff $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# Mirror unit row
# ---------------------------------------------------------------------------

# The l=8 units are turned on their side (drain down, gate contact left), so
# that the whole mirror fits one common-centroid row at the unit pitch.
# A slot is {instance drain}; drain "dummy" ties the unit to VDD.
proc sense_n_units {row x0 yc slots} {
    global row_info term unit_pitch unit_drain
    set def [sense_n_def pfet_01v8 0.5 8 1]
    set i 0
    set gates {}
    foreach slot $slots {
        lassign $slot inst drain
        set x [expr {$x0 + $unit_pitch * $i}]
        sense_n_put $def $inst $x $yc 270
        set dx [expr {$x + 0.18}]
        set gx [expr {$x - 0.39}]
        if {$drain eq "dummy"} {
            sense_n_rect m1 [expr {$gx - 0.115}] [expr {$yc + 3.9}] [expr {$dx + 0.25}] [expr {$yc + 4.26}]
            sense_n_rect m1 [expr {$gx - 0.115}] [expr {$yc - 4.26}] [expr {$dx + 0.25}] [expr {$yc - 3.9}]
        } else {
            lappend gates $gx
            set unit_drain($inst) [list $drain $dx [expr {$yc - 4.145}]]
            if {![string match U* $drain]} {
                lappend term($row,down) [list $drain $dx [expr {$yc - 4.145}] $inst]
            }
        }
        sense_n_stub $dx [expr {$yc + 4.145}] [expr {$yc + 4.835}]
        incr i
    }

    # source strap
    global units_strap
    lassign $units_strap x1 x2
    sense_n_rect m1 $x1 [expr {$yc + 4.555}] $x2 [expr {$yc + 4.835}]

    # gate strap
    foreach gx $gates {
        sense_n_rect m1 [expr {$gx - 0.13}] [expr {$yc - 0.25}] [expr {$gx + 0.13}] [expr {$yc + 0.25}]
        sense_n_via1 $gx $yc
    }
    sense_n_rect m2 [expr {[lindex $gates 0] - 0.2}] [expr {$yc - 0.14}] \
        [expr {[lindex $gates end] + 0.2}] [expr {$yc + 0.14}]
    set x1 [expr {$x0 + $unit_pitch * $i}]
    dict set row_info $row [list $x0 $x1 [expr {$yc - 4.295}] [expr {$yc + 5.1}]]
    puts "units $row x $x0 .. $x1 centre $yc"
}

# ---------------------------------------------------------------------------
# Resistor row
# ---------------------------------------------------------------------------

# An entry is {instance segments length left right}; both ends sit at the bottom.
proc sense_n_resistors {row x0 ybottom devices} {
    global row_info term snake_pitch
    set x $x0
    set top -1e9
    foreach entry $devices {
        lassign $entry inst segments length left right
        set half [expr {($segments - 1) / 2.0 * $snake_pitch}]
        set cx [expr {$x + $half}]
        set cy [expr {$ybottom + 0.5 + $length / 2.0}]
        sense_n_put [sense_n_def res $segments $length 1] $inst $cx $cy
        set hy1 [expr {$cy - $length / 2.0}]
        set hy2 [expr {$hy1 + 2.16}]
        foreach net [list $left $right] hx [list [expr {$cx - $half}] [expr {$cx + $half}]] {
            sense_n_rect mcon [expr {$hx - 0.085}] [expr {$hy1 + 0.25}] [expr {$hx + 0.085}] [expr {$hy2 - 0.25}]
            sense_n_rect m1 [expr {$hx - 0.13}] [expr {$hy1 + 0.1}] [expr {$hx + 0.13}] [expr {$hy2 - 0.1}]
            lappend term($row,down) [list $net $hx [expr {$hy1 + 0.3}] $inst]
        }
        set top [expr {max($top, $cy + $length / 2.0 + 0.5)}]
        set x [expr {$cx + $half + $snake_pitch}]
    }
    dict set row_info $row [list $x0 $x $ybottom $top]
    puts "resistors $row x $x0 .. $x y $ybottom .. $top"
}

# Space a row needs below it for a channel of the given assignment.
proc sense_n_above {yedge assign} {
    global track_pitch
    set tracks 0
    foreach {net index} $assign {set tracks [expr {max($tracks, $index + 1)}]}
    return [expr {$yedge + 0.65 + $track_pitch * ($tracks - 1)}]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

cellname create sense_n
load sense_n
# The rows start 4 um in to leave the quiet columns that pass the switch row
# a free slot on either side.
set rows_x     4.05
set column_x0  [expr {$rows_x + 0.6 + 0.18}]
set right_ring 50.65

# ---------------------------------------------------------------------------
# Sense, replica and reference row
# ---------------------------------------------------------------------------

# Sense units (S), replica stack (V) and reference units (M, T) interleave
# symmetrically about the centre; the stack runs in order along the row.
# Skipped track numbers keep VQ, VR and ST clear of their neighbours.
set match_down {VSS 0 RS1 1 RS2 1 RS3 1 RS4 1 RS5 1 RS6 1 RS7 1 DS 2 RM 3 VQ 5 ST 7}
set match_up   {VB 0 G 1 VR 3}
sense_n_row match $rows_x [sense_n_above 0.5 $match_down] {
    {xdm0  nfet_01v8 1 0.5 1 VSS VSS VSS {dummy 1}}
    {xmvb0 nfet_01v8 1 0.5 1 VB  VB  RS1 {tie 1 nod 1}}
    {xms0  nfet_01v8 1 0.5 1 DS  G   VSS {}}
    {xmvb1 nfet_01v8 1 0.5 1 RS1 VB  RS2 {}}
    {xmr0  nfet_01v8 1 0.5 1 VQ  VR  RM  {}}
    {xmtr0 nfet_01v8 1 0.5 1 VR  VR  ST  {tie 1 nod 1}}
    {xmr2  nfet_01v8 1 0.5 1 RM  VR  VSS {}}
    {xmvb2 nfet_01v8 1 0.5 1 RS2 VB  RS3 {}}
    {xms1  nfet_01v8 1 0.5 1 DS  G   VSS {}}
    {xmvb3 nfet_01v8 1 0.5 1 RS3 VB  RS4 {}}
    {xmvb4 nfet_01v8 1 0.5 1 RS4 VB  RS5 {}}
    {xms2  nfet_01v8 1 0.5 1 DS  G   VSS {}}
    {xmvb5 nfet_01v8 1 0.5 1 RS5 VB  RS6 {}}
    {xmr3  nfet_01v8 1 0.5 1 RM  VR  VSS {}}
    {xmtr1 nfet_01v8 1 0.5 1 VR  VR  ST  {tie 1 nod 1}}
    {xmr1  nfet_01v8 1 0.5 1 VQ  VR  RM  {}}
    {xmvb6 nfet_01v8 1 0.5 1 RS6 VB  RS7 {}}
    {xms3  nfet_01v8 1 0.5 1 DS  G   VSS {}}
    {xmvb7 nfet_01v8 1 0.5 1 RS7 VB  VSS {}}
    {xdm1  nfet_01v8 1 0.5 1 VSS VSS VSS {dummy 1}}
}
sense_n_channel match_d match down $match_down
set edge [sense_n_channel match_u match up $match_up]

# ---------------------------------------------------------------------------
# Bias row
# ---------------------------------------------------------------------------

set bias_down {VSS 0 VP 1 NB1 1 NB2 1 NB3 1 NB4 1 VB 2 G 3 VBC 1}
set bias_up   {RST 0 VSS 1 BIAS 2 VC 3 VCAS 4}
sense_n_row bias $rows_x [sense_n_above $edge $bias_down] {
    {xmb0  nfet_01v8 1    2    1 BIAS BIAS VSS  {tie 1 nod 1}}
    {xmb1  nfet_01v8 1    2    1 VP   BIAS NB1  {}}
    {xmb2  nfet_01v8 1    2    1 NB1  BIAS NB2  {}}
    {xmb3  nfet_01v8 1    2    1 NB2  BIAS NB3  {}}
    {xmsw  nfet_01v8 0.42 0.15 1 G    RST  VB   {}}
    {xmb4  nfet_01v8 1    2    1 NB3  BIAS NB4  {}}
    {xmb5  nfet_01v8 1    2    1 NB4  BIAS VSS  {}}
    {xmk1  nfet_01v8 2    0.5  1 VC   VC   VB   {tie 1 nod 1 gap 0.3}}
    {xmk2  nfet_01v8 0.42 2    1 G    VC   VB   {}}
    {xmk3  nfet_01v8 1    0.5  1 VCAS VCAS VBC  {tie 1 nod 1 gap 0.3}}
    {xmcr  nfet_01v8 0.42 1    1 VBC  VBC  VSS  {tie 1 nog 1}}
}
sense_n_channel bias_d bias down $bias_down
set edge [sense_n_channel bias_u bias up $bias_up]

# substrate tap between the bias row and the latch, for latch-up spacing
set tap_y [expr {$edge + 0.1}]
set edge [expr {$edge + 1.3}]
# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------

# The NMOS half is turned upside down, so that both halves put their drains
# into one channel and node A stays a few microns long. The NMOS halves of
# the trim inverters sit under their PMOS halves.
set latch_n_gates {VCAS 0 BIAS 0 VSS 1 B 2 C 3 RST 4 TRIM3 2 TRIM2 3 TRIM1 4 TRIM0 2}
set latch_mid     {VSS 0 DS 1 C 1 TRIMB1 1 P1 1 B 2 DET 2 TRIMB2 2 TRIMB0 2 QS1 2 QS3 2
                   A 3 DD 3 VG 3 TRIMB3 3 QS2 3}
set latch_p_gates {C 0 TRIM3 0 RST 1 TRIM2 1 TRIM0 1 B 2 TRIM1 2 A 3 VQ 4 VG 6}
sense_n_row latch_n [expr {$rows_x + 4.85}] [sense_n_above $edge $latch_n_gates] {
    {xmc   nfet_01v8     0.42 0.15 1 A   VCAS DS   {gap 0.3}}
    {xmfb  nfet_01v8_lvt 0.42 0.15 1 A   B    VSS  {gap 3.05}}
    {xmrb  nfet_01v8     0.42 0.15 1 B   RST  VSS  {gap 0.4}}
    {xmdn  nfet_01v8     0.42 0.5  1 B   BIAS VSS  {}}
    {xi2n  nfet_01v8     0.42 0.15 1 C   B    VSS  {gap 0.3}}
    {xi3n  nfet_01v8     0.64 0.15 1 DET C    VSS  {}}
    {xmgn  nfet_01v8     0.42 4    1 VG  BIAS VSS  {gap 0.3}}
    {xtb3n nfet_01v8     0.42 0.15 1 TRIMB3 TRIM3 VSS  {gap 12.14}}
    {xtb2n nfet_01v8     0.42 0.15 1 TRIMB2 TRIM2 VSS  {}}
    {xtb1n nfet_01v8     0.42 0.15 1 TRIMB1 TRIM1 VSS  {}}
    {xtb0n nfet_01v8     0.42 0.15 1 TRIMB0 TRIM0 VSS  {}}
} v
sense_n_channel latch_ng latch_n down $latch_n_gates
# Stubs come from both sides here, so the tracks keep a wider pitch.
set edge [sense_n_channel latch_m latch_n up $latch_mid 0.5]

# the bottom of the n-well ring runs under the drain stubs, in li only
set nwell_y1 [expr {$edge - 0.15}]
set strip_y  [expr {$edge + 0.05}]

# The sources of the PMOS half drop straight onto that strip, so that no
# supply track runs beside node A.
set straps [dict create latch_m,VDD [expr {$strip_y + 0.205}]]
sense_n_row latch_p $rows_x [expr {$edge + 0.8}] {
    {xmu   pfet_01v8     0.5  2    2 A      VQ    VDD  {gap 2.1}}
    {xmk   pfet_01v8_lvt 0.42 0.35 1 VSS    VG    A    {gap 0.6}}
    {xmd   pfet_01v8     1    0.2  1 B      A     DD   {gap 0.6}}
    {xmds  pfet_01v8     0.84 0.15 1 DD     RST   VDD  {}}
    {xi2p  pfet_01v8     0.42 0.15 1 C      B     VDD  {gap 0.3}}
    {xi3p  pfet_01v8     1.26 0.15 1 DET    C     VDD  {}}
    {xmr2p pfet_01v8_lvt 0.84 0.35 1 VG     VG    P1   {tie 1 nod 1 gap 2.5}}
    {xmr1p pfet_01v8     1    0.2  1 P1     P1    VDD  {tie 1 nog 1 gap 0.6}}
    {xmq0  pfet_01v8     0.5  2    1 VQ     VQ    QS1  {tie 1 nod 1 gap 0.3}}
    {xmq1  pfet_01v8     0.5  2    1 QS1    VQ    QS2  {}}
    {xmq2  pfet_01v8     0.5  2    1 QS2    VQ    QS3  {}}
    {xmq3  pfet_01v8     0.5  2    1 QS3    VQ    VDD  {}}
    {xtb3p pfet_01v8     0.42 0.15 1 TRIMB3 TRIM3 VDD  {gap 0.6}}
    {xtb2p pfet_01v8     0.42 0.15 1 TRIMB2 TRIM2 VDD  {}}
    {xtb1p pfet_01v8     0.42 0.15 1 TRIMB1 TRIM1 VDD  {}}
    {xtb0p pfet_01v8     0.42 0.15 1 TRIMB0 TRIM0 VDD  {}}
}
set edge [sense_n_channel latch_pg latch_p up $latch_p_gates]

# top side of the latch well ring, then a substrate tap for the switch row
set ring1_y2  [expr {$edge + 0.51}]
set nwell1_y2 [expr {$ring1_y2 + 0.3}]
set tap2_y    [expr {$nwell1_y2 + 0.4}]
set edge      [expr {$tap2_y + 0.8}]

# ---------------------------------------------------------------------------
# Trim switch row
# ---------------------------------------------------------------------------

# The switches sit right under the mirror, turned upside down, so that every
# trim drain is a few microns long. A longer drain holds more charge, which it
# takes from SR whenever its unit is steered in.

# Mirror slots, outer to inner; the right half repeats them in reverse.
set unit_slots {
    {xdu0 dummy} {xmp0 VP} {xu30 U30} {xmpf0 VC} {xu20 U20} {xmpt0 VR} {xmcf0 VCAS}
    {xu31 U31} {xu10 U10} {xmpf1 VC} {xu32 U32} {xmpt1 VR} {xu21 U21} {xmp1 VP} {xu33 U33}
    {xu00 U00}
    {xu34 U34} {xmp2 VP} {xu22 U22} {xmpt2 VR} {xu35 U35} {xmpf2 VC} {xu11 U11} {xu36 U36}
    {xmcf1 VCAS} {xmpt3 VR} {xu23 U23} {xmpf3 VC} {xu37 U37} {xmp3 VP} {xdu1 dummy}
}

# Each trim unit steers into SR through xs and dumps to VSS through xd.
set switches {}
set trim_units {
    U30 3  U20 2  U31 3  U10 1  U32 3  U21 2  U33 3  U00 0
    U34 3  U22 2  U35 3  U11 1  U36 3  U23 2  U37 3
}
set gap 1.6
foreach {unit bit} $trim_units {
    set name [string range $unit 1 end]
    lappend switches [list xs$name nfet_01v8 0.42 0.15 1 $unit TRIMB$bit SR [list gap $gap]]
    lappend switches [list xd$name nfet_01v8 0.42 0.15 1 $unit TRIM$bit VSS {}]
    set gap 0
}

set switch_gates  {TRIM3 0 TRIMB3 1 TRIM2 2 TRIMB2 3 TRIM1 4 TRIMB1 5 TRIM0 6 TRIMB0 7}
set switch_drains {VSS 0 SR 1 U30 2 U20 3 U31 4 U10 2 U32 3 U21 4 U33 2 U00 3 U34 4
                   U22 2 U35 3 U11 4 U36 2 U23 3 U37 4}
# clear of the quiet columns at the left edge
sense_n_row switch [expr {$rows_x + 1.3}] [sense_n_above $edge $switch_gates] $switches v
sense_n_channel switch_g switch down $switch_gates
set edge [sense_n_channel switch_s switch up $switch_drains]

# the mirror well ring runs under the trim drain columns, in li only
set nwell2_y1 [expr {$edge - 0.15}]
set strip2_y  [expr {$edge + 0.05}]
set edge      [expr {$edge + 0.5}]

# ---------------------------------------------------------------------------
# Mirror row
# ---------------------------------------------------------------------------

set units_down {VDD 1 VP 2 VC 3 VCAS 4 VR 6}
set units_y [expr {[sense_n_above $edge $units_down] + 4.295}]
set units_x [expr {$rows_x + 0.6}]
set units_strap [list 1.3 $right_ring]
sense_n_units units $units_x $units_y $unit_slots
sense_n_channel units_d units down $units_down

# the ring's top side sits on the source strap of the mirror
set nwell_y2 [expr {$units_y + 4.835 + 0.5}]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

# Segment lengths are set so that the extracted snake lengths equal the
# schematic's 150 um, 153 um and 59.5 um (the bends count short).
set res_down {SR 0 RT1 0 RT2 0 RT3 0 WELL 0 VSS 1 VB 2}
set res_y [sense_n_above [expr {$nwell_y2 + 0.6}] $res_down]
sense_n_resistors res $rows_x $res_y {
    {xrt1  12 12.73 SR   RT1}
    {xrt2  12 12.73 RT1  RT2}
    {xrt3  12 12.73 RT2  RT3}
    {xrt4  12 12.73 RT3  VSS}
    {xrtie 6  10.50 VSS  WELL}
}
sense_n_channel res_d res down $res_down

# The source chain of the reference diode stands right over xrt1 to xrt3.
# Its poly starts 0.62 um above theirs, close enough for the rpm and psdm of
# the two rows to merge. Rows that keep them apart would need 0.84 um of rpm
# spacing. The row is not centred over the xrt snakes, because its SR end
# would then come within a micron of the WELL plate of xcc.
set source_down {ST 0 RD1 0 RD2 0 SR 1}
set source_y [expr {[lindex [dict get $row_info res] 3] - 1.0 + 0.62}]
sense_n_resistors source $rows_x $source_y {
    {xrd1  12 12.98  ST   RD1}
    {xrd2  12 12.98  RD1  RD2}
    {xrd3  12 12.98  RD2  SR}
}
sense_n_channel source_d source down $source_down

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------

foreach {channel row side} {
    match_d  match   down   match_u  match   up
    bias_d   bias    down   bias_u   bias    up
    switch_g switch  down   switch_s switch  up
    latch_ng latch_n down   latch_m  latch_n up
    latch_m  latch_p down   latch_pg latch_p up
    units_d  units   down   res_d    res     down
    source_d source  down
} {
    sense_n_connect $channel $row $side
}

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

# Both sit over the resistor snakes. Every plate is reached on met4 from below,
# because Magic keeps unrelated met3, the columns included, 1.34 um from capm.
proc sense_n_via3 {x y} {
    sense_n_square m3 $x $y 0.2
    sense_n_square m4 $x $y 0.2
    sense_n_square via3 $x $y 0.16
}

proc sense_n_drop {x y1 y2} {
    sense_n_rect m4 [expr {$x - 0.24}] $y2 [expr {$x + 0.24}] $y1
    sense_n_via3 $x $y2
}

set cap_g_x  [expr {$right_ring - 0.2 - 5.855}]
set cap_g_y  [expr {$res_y + 2.5 + 4.925}]
set cap_vb_x [expr {$cap_g_x - 5.855 - 1.5 - 4.43}]
set cap_vb_y [expr {$res_y + 2.5 + 3.5}]
sense_n_put [sense_n_def mim 9.85 9.85 1] xcc $cap_g_x $cap_g_y
sense_n_put [sense_n_def mim 7 7 1] xcvb $cap_vb_x $cap_vb_y
set pad_y [expr {$res_y + 0.9}]

set g_x [expr {$column_x0 + 59 * $column_pitch}]
sense_n_drop $g_x [expr {$cap_g_y - 4.5}] $pad_y
set well_x [expr {$cap_g_x + 5.595}]
sense_n_drop $well_x [expr {$cap_g_y - 4.9}] $pad_y
set vb_x [expr {$column_x0 + 35 * $column_pitch}]
sense_n_drop $vb_x [expr {$cap_vb_y - 3.1}] $pad_y
set vss_x [expr {$cap_vb_x + 4.17}]
sense_n_drop $vss_x [expr {$cap_vb_y - 3.5}] $pad_y

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

# quiet nets on met3
sense_n_column   G      59 {bias_d match_u} [list $pad_y]
sense_n_column   VB     61 {bias_d match_u res_d}
sense_n_column   VB     35 {res_d} [list $pad_y]
# ST takes the slot over the substrate ring, where SR is its only neighbour.
sense_n_column   ST     -6 {match_d source_d}
sense_n_column   SR     -5 {switch_s res_d source_d}
sense_n_column   VR     -3 {match_u units_d}
sense_n_column   VC     -1 {bias_u units_d}
sense_n_column   VCAS    0 {latch_ng bias_u units_d}
sense_n_column   VQ     26 {match_d latch_pg}
sense_n_column   DS     10 {latch_m match_d}
sense_n_column   BIAS   22 {latch_ng bias_u}
sense_n_column   A      12 {latch_m latch_pg}
sense_n_column   VG     21 {latch_m latch_pg}

# switching nets on met4
sense_n_shielded RST    18 {latch_ng latch_pg bias_u}
sense_n_shielded B      15 {latch_m latch_ng latch_pg}
sense_n_shielded C      17 {latch_m latch_ng latch_pg}
sense_n_shielded DET    19 {latch_m}
sense_n_shielded TRIM3  48 {latch_ng switch_g latch_pg}
sense_n_shielded TRIMB3 41 {switch_g latch_m}
sense_n_shielded TRIM2  43 {latch_ng switch_g latch_pg}
sense_n_shielded TRIMB2 45 {switch_g latch_m}
sense_n_shielded TRIM1  47 {latch_ng switch_g latch_pg}
sense_n_shielded TRIMB1 49 {switch_g latch_m}
sense_n_shielded TRIM0  51 {latch_ng switch_g latch_pg}
sense_n_shielded TRIMB0 55 {switch_g latch_m}

# VP also lands on the gate strap of the mirror
set vp_x [sense_n_column VP 2 {bias_d units_d} [list $units_y]]
sense_n_via2 $vp_x $units_y

# trim unit drains down to their switches
foreach inst [lsort [array names unit_drain]] {
    lassign $unit_drain($inst) net dx dy
    if {![string match U* $net]} continue
    sense_n_stack $dx $dy
    sense_n_shielded $net [expr {round(($dx - $column_x0) / $column_pitch)}] {switch_s} [list $dy]
}

# capacitor plates
sense_n_column WELL x$well_x {res_d} [list $pad_y]
sense_n_column VSS  x$vss_x {res_d} [list $pad_y]

# ---------------------------------------------------------------------------
# Rails to the rings
# ---------------------------------------------------------------------------

set p_ring_x 0.25
set n_ring_x 1.505
foreach channel {match_d bias_d bias_u switch_s latch_ng latch_m res_d} {
    lappend segment($channel,VSS) $p_ring_x
    sense_n_via1 $p_ring_x [sense_n_track_y $channel VSS]
}
foreach channel {units_d} {
    lappend segment($channel,VDD) $n_ring_x
    sense_n_via1 $n_ring_x [sense_n_track_y $channel VDD]
}

# the mirror well ring takes VDD from the right side of the latch well ring
set vdd_x  [expr {$right_ring - 0.205}]
set vdd_y1 [expr {$strip_y + 1.0}]
set vdd_y2 [expr {$units_y + 2.0}]
sense_n_stack $vdd_x $vdd_y1
sense_n_stack $vdd_x $vdd_y2
sense_n_rect m3 [expr {$vdd_x - 0.17}] [expr {$vdd_y1 - 0.2}] [expr {$vdd_x + 0.17}] [expr {$vdd_y2 + 0.2}]

# met1 strips that a shield strip may tie to
set taps [list VSS [expr {$tap_y + 0.45}] VSS [expr {$tap2_y + 0.25}] VDD [expr {$ring1_y2 - 0.205}]]
sense_n_shields
sense_n_segments
sense_n_check_columns
sense_n_check_stubs

# ---------------------------------------------------------------------------
# Wells and rings
# ---------------------------------------------------------------------------

set cell_w [expr {$right_ring + 1.1}]
set cell_h [expr {[lindex [dict get $row_info source] 3] + 0.8}]

# latch well
sense_n_rect nwell 1.0 $nwell_y1 [expr {$right_ring + 0.3}] $nwell1_y2
sense_n_rect nsd 1.3 $strip_y $right_ring [expr {$strip_y + 0.41}]
sense_n_rect nsc 1.42 [expr {$strip_y + 0.12}] [expr {$right_ring - 0.12}] [expr {$strip_y + 0.29}]
sense_n_rect li 1.34 [expr {$strip_y + 0.035}] [expr {$right_ring - 0.04}] [expr {$strip_y + 0.375}]
sense_n_tap nsd nsc 1.3 [expr {$ring1_y2 - 0.41}] $right_ring $ring1_y2
sense_n_tap nsd nsc 1.3 $strip_y 1.71 $ring1_y2
sense_n_tap nsd nsc [expr {$right_ring - 0.41}] $strip_y $right_ring $ring1_y2

# mirror well
set ring_y2 [expr {$nwell_y2 - 0.3}]
sense_n_rect nwell 1.0 $nwell2_y1 [expr {$right_ring + 0.3}] $nwell_y2
sense_n_rect nsd 1.3 $strip2_y $right_ring [expr {$strip2_y + 0.41}]
sense_n_rect nsc 1.42 [expr {$strip2_y + 0.12}] [expr {$right_ring - 0.12}] [expr {$strip2_y + 0.29}]
sense_n_rect li 1.34 [expr {$strip2_y + 0.035}] [expr {$right_ring - 0.04}] [expr {$strip2_y + 0.375}]
sense_n_tap nsd nsc 1.3 [expr {$ring_y2 - 0.41}] $right_ring $ring_y2
sense_n_tap nsd nsc 1.3 $strip2_y 1.71 $ring_y2
sense_n_tap nsd nsc [expr {$right_ring - 0.41}] $strip2_y $right_ring $ring_y2

sense_n_ring psd psc 0 0 $cell_w $cell_h 0.5
sense_n_tap psd psc 0 [expr {$tap_y + 0.2}] $cell_w [expr {$tap_y + 0.7}]
sense_n_tap psd psc 0 $tap2_y $cell_w [expr {$tap2_y + 0.5}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc sense_n_label {name layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port > 0} {port make $port}
}

# ports in the order of the .subckt line, then the probed internal nets
set ports {VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS}
sense_n_label VDD  metal1 $n_ring_x [expr {$strip_y + 1.0}] 1
sense_n_label VSS  metal2 [expr {$p_ring_x + 0.6}] [sense_n_track_y match_d VSS] 2
sense_n_label WELL metal3 $well_x [expr {$res_y - 0.2}] 3
foreach {net k} {TRIM3 48 TRIM2 43 TRIM1 47 TRIM0 51 RST 18 DET 19 BIAS 22 G 59 VB 61 A 12} {
    set x [expr {$column_x0 + $k * $column_pitch}]
    foreach column $columns {
        lassign $column cnet cx y1 y2
        if {$cnet eq $net && abs($cx - $x) < 0.01} {
            set layer metal3
            foreach entry $shielded {
                if {[lindex $entry 0] eq $net} {set layer metal4}
            }
            sense_n_label $net $layer $x [expr {($y1 + $y2) / 2.0}] [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

puts [format "sense_n area %.1f um2 (%.2f x %.2f um)" [expr {$cell_w * $cell_h}] $cell_w $cell_h]
select top cell
gds write $sense_n_out/sense_n.gds

# ---------------------------------------------------------------------------
# Between the two sensors
# ---------------------------------------------------------------------------

foreach name [info globals] {
    if {[lsearch -exact $sense_globals $name] < 0} {unset ::$name}
}

# ---------------------------------------------------------------------------
# sense_p  Magic layout of the N-well sensor latch
# ---------------------------------------------------------------------------

# Coordinates are in Magic internal units of 5 nm. Devices sit in rows, and
# every row sends its source and drain strips on metal 1 into the channel on
# one side and its gates on metal 3 into the channel on the other. Channels
# carry horizontal metal 2 tracks, and metal 3 trunks join the tracks of one
# net across channels. The bias and latch nets have their trunks at the left
# and the reset, trim and output nets theirs at the right, so that the two
# groups never run along the same stretch of a channel.

set out $::env(LAYOUT_OUT)
file mkdir $out
cd $out

drc off
units internal
snap internal
cellname create sense_p
load sense_p

# ---------------------------------------------------------------------------
# Rules and pitches
# ---------------------------------------------------------------------------

set track_pitch   100   ;# 0.5 um of metal 2
set track_half    32
set track_margin  60
set trunk_pitch   130   ;# 0.65 um of metal 3
set trunk_half    35
set unit_pitch    1000  ;# 5 um, one 0.5/4 unit and its gap
set device_gap    60    ;# n diffusions 0.3 um apart, p ones abut their wells
set row_margin    25

array set sense_p_term {}
set sense_p_terms {}

proc sense_p_um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc sense_p_paint {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc sense_p_square {layer x y half} {
    sense_p_paint $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Via stacks
# ---------------------------------------------------------------------------

proc sense_p_via1 {x y} {
    sense_p_square metal1 $x $y 32
    sense_p_square metal2 $x $y 32
    sense_p_square via1 $x $y 26
}

proc sense_p_via2 {x y} {
    sense_p_square metal2 $x $y 37
    sense_p_square metal3 $x $y 35
    sense_p_square via2 $x $y 28
}

proc sense_p_via3 {x y} {
    sense_p_square metal3 $x $y 38
    sense_p_square metal4 $x $y 35
    sense_p_square via3 $x $y 32
}

proc sense_p_mcon {x y} {
    sense_p_square viali $x $y 17
    sense_p_paint metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------

# kind m1 is a metal 1 stub that starts at y, kind m3 a gate via stack at y
proc sense_p_terminal {channel net kind x y} {
    global sense_p_terms
    lappend sense_p_terms [list $channel $net $kind $x $y]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc sense_p_bbox {layer area} {
    select clear
    box values {*}$area
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

# Places a MOS from the kit generator with its lower left corner at x y.
# Strip nets run left to right over the nf+1 diffusion strips. A flipped
# device has its gate contacts at the bottom.
proc sense_p_mos {name model w l nf strips gate x y flip sd_channel gate_channel {gate_offset 0}} {
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    box values $x $y $x $y
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    if {$flip} {upsidedown}
    set area [box values]
    lassign [sense_p_bbox poly $area] px0 py0 px1 py1
    if {[string match *nfet* $model]} {set diffusion ndiff} else {set diffusion pdiff}
    lassign [sense_p_bbox $diffusion $area] dx0 dy0 dx1 dy1

    set pitch [sense_p_um [expr {$l + 0.29}]]
    set width [sense_p_um $w]
    if {$flip} {
        set strip_end [expr {$py1 - 26}]
        set pad_y [expr {$py0 + 33}]
        set via_y [expr {$pad_y - 10}]
        set strip_start [expr {$strip_end - $width + 10}]
    } else {
        set strip_end [expr {$py0 + 26}]
        set pad_y [expr {$py1 - 33}]
        set via_y [expr {$pad_y + 10}]
        set strip_start [expr {$strip_end + $width - 10}]
    }

    set k 0
    foreach net $strips {
        set sx [expr {$dx0 + 29 + $k * $pitch}]
        sense_p_terminal $sd_channel $net m1 $sx $strip_start
        incr k
    }

    # gate strap over every finger contact, then one stack at the centre
    set gx [expr {($dx0 + $dx1) / 2 + [sense_p_um $gate_offset]}]
    if {$nf > 1} {
        sense_p_paint metal1 [expr {$px0 + 8}] [expr {$pad_y - 23}] \
            [expr {$px1 - 8}] [expr {$pad_y + 23}]
    }
    sense_p_paint metal1 [expr {$gx - 32}] [expr {$pad_y - 23}] \
        [expr {$gx + 32}] [expr {$pad_y + 23}]
    sense_p_via1 $gx $via_y
    sense_p_via2 $gx $via_y
    sense_p_terminal $gate_channel $gate m3 $gx $via_y
    return $area
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Items: {at X} sets the cursor in um from the row origin, {gap G} moves it,
# {device name model w l nf strips gate ?offset?} places one MOS there. An
# offset of far sends the gate on metal 3 over the device into the channel
# of its strips.
proc sense_p_row {index y flip items} {
    global device_gap row_origin
    if {$flip} {
        set sd_channel [expr {$index + 1}]
        set gate_channel $index
    } else {
        set sd_channel $index
        set gate_channel [expr {$index + 1}]
    }
    set cursor $row_origin
    set top $y
    foreach item $items {
        set kind [lindex $item 0]
        switch -- $kind {
            at  {set cursor [expr {$row_origin + [sense_p_um [lindex $item 1]]}]}
            gap {set cursor [expr {$cursor + [sense_p_um [lindex $item 1]]}]}
            tap {
                lassign $item - net
                set cursor [sense_p_ntap $net $cursor $y $sd_channel]
            }
            default {
                lassign $item - name model w l nf strips gate offset
                set channel $gate_channel
                if {$offset eq "far"} {
                    set channel $sd_channel
                    set offset 0
                } elseif {$offset eq ""} {
                    set offset 0
                }
                set area [sense_p_mos $name $model $w $l $nf $strips $gate \
                    $cursor $y $flip $sd_channel $channel $offset]
                set cursor [lindex $area 2]
                if {[string match *nfet* $model]} {incr cursor $device_gap}
                if {[lindex $area 3] > $top} {set top [lindex $area 3]}
            }
        }
    }
    return $top
}

# n tap of a separate well, drawn as a strip terminal
proc sense_p_ntap {net x y channel} {
    set x0 [expr {$x + 40}]
    set y0 [expr {$y + 60}]
    sense_p_paint nwell [expr {$x - 10}] [expr {$y0 - 40}] [expr {$x0 + 122}] [expr {$y0 + 160}]
    sense_p_paint nsubdiff $x0 $y0 [expr {$x0 + 82}] [expr {$y0 + 120}]
    sense_p_paint nsc [expr {$x0 + 24}] [expr {$y0 + 24}] [expr {$x0 + 58}] [expr {$y0 + 96}]
    set cx [expr {$x0 + 41}]
    sense_p_paint viali [expr {$cx - 17}] [expr {$y0 + 43}] [expr {$cx + 17}] [expr {$y0 + 77}]
    sense_p_paint metal1 [expr {$cx - 23}] [expr {$y0 + 31}] [expr {$cx + 23}] [expr {$y0 + 89}]
    sense_p_terminal $channel $net m1 $cx [expr {$y0 + 80}]
    return [expr {$x0 + 82 + 40}]
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

proc sense_p_channel_height {index} {
    global channel_tracks channel_skip channel_extra track_pitch track_margin
    set count [llength $channel_tracks($index)]
    set height [expr {$channel_skip($index) + $channel_extra($index)}]
    if {$count == 0} {return $height}
    return [expr {$height + ($count - 1) * $track_pitch + 2 * $track_margin}]
}

proc sense_p_track_y {index net} {
    global channel_tracks channel_y channel_skip track_pitch track_margin
    set k 0
    foreach track $channel_tracks($index) {
        if {[lsearch -exact $track $net] >= 0} {
            return [expr {$channel_y($index) + $channel_skip($index) + $track_margin + $k * $track_pitch}]
        }
        incr k
    }
    error "net $net has no track in channel $index"
}

# trunks right of the rows count rightwards, those left of them leftwards
proc sense_p_trunk_x {net} {
    global trunk_nets trunk_nets_left trunk_origin trunk_origin_left trunk_pitch
    set k [lsearch -exact $trunk_nets $net]
    if {$k >= 0} {return [expr {$trunk_origin + $k * $trunk_pitch}]}
    set k [lsearch -exact $trunk_nets_left $net]
    if {$k >= 0} {return [expr {$trunk_origin_left - $k * $trunk_pitch}]}
    return ""
}

# Stubs from every terminal to its track, then the tracks themselves
proc sense_p_wire_channels {} {
    global sense_p_terms channel_tracks track_half trunk_half trunk_reach jumpers shields landings
    array set span {}

    # via 2 landings for metal 4 drops
    foreach landing $landings {
        lassign $landing net x channel
        set y [sense_p_track_y $channel $net]
        sense_p_via2 $x $y
        sense_p_paint metal3 [expr {$x - 35}] [expr {$y - 70}] [expr {$x + 35}] [expr {$y + 70}]
        set span($channel,$net) [list $x $x $y]
    }

    # rail tracks drawn on past their last terminal, as shields
    foreach shield $shields {
        lassign $shield channel net x
        set span($channel,$net) [list $x $x [sense_p_track_y $channel $net]]
    }

    # metal 3 jumpers between the tracks of one net in two channels
    foreach jumper $jumpers {
        lassign $jumper net x lower upper
        set y0 [sense_p_track_y $lower $net]
        set y1 [sense_p_track_y $upper $net]
        sense_p_paint metal3 [expr {$x - $trunk_half}] [expr {$y0 - 37}] \
            [expr {$x + $trunk_half}] [expr {$y1 + 37}]
        foreach channel [list $lower $upper] y [list $y0 $y1] {
            sense_p_via2 $x $y
            set span($channel,$net) [list $x $x $y]
        }
    }
    foreach term $sense_p_terms {
        lassign $term channel net kind x y
        set ty [sense_p_track_y $channel $net]
        if {$kind eq "m1"} {
            sense_p_paint metal1 [expr {$x - 23}] $y [expr {$x + 23}] $ty
            sense_p_via1 $x $ty
        } else {
            sense_p_paint metal3 [expr {$x - $trunk_half}] $y [expr {$x + $trunk_half}] $ty
            sense_p_via2 $x $ty
        }
        set key $channel,$net
        if {[info exists span($key)]} {
            lassign $span($key) lo hi
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
            set span($key) [list $lo $hi $ty]
        } else {
            set span($key) [list $x $x $ty]
        }
    }
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) lo hi ty
        set tx [sense_p_trunk_x $net]
        if {$tx ne ""} {
            if {$tx > $hi} {set hi $tx}
            if {$tx < $lo} {set lo $tx}
            sense_p_via2 $tx $ty
            lappend trunk_reach($net) $ty
        }
        sense_p_paint metal2 [expr {$lo - 32}] [expr {$ty - $track_half}] \
            [expr {$hi + 32}] [expr {$ty + $track_half}]
    }
}

proc sense_p_wire_trunks {} {
    global trunk_nets trunk_nets_left trunk_reach trunk_half
    foreach net [concat $trunk_nets $trunk_nets_left] {
        if {$net eq "-"} continue
        if {![info exists trunk_reach($net)]} {error "trunk $net reaches no track"}
        set ys [lsort -integer $trunk_reach($net)]
        set tx [sense_p_trunk_x $net]
        set y0 [expr {[lindex $ys 0] - 37}]
        set y1 [expr {max([lindex $ys end] + 37, $y0 + 140)}]
        sense_p_paint metal3 [expr {$tx - $trunk_half}] $y0 [expr {$tx + $trunk_half}] $y1
    }
}

# ---------------------------------------------------------------------------
# Resistors and capacitors
# ---------------------------------------------------------------------------

# Snake of an even number of fingers, both contacts on its lower edge. The
# snake generator leaves the contacts bare, so metal 1 is added here.
proc sense_p_snake {name l fingers x y low_net high_net channel} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        w 0.35 l $l nx $fingers snake 1 guard 0
    select cell $name
    set area [box values]
    lassign $area x0 y0 x1 y1
    foreach cx [list [expr {$x0 + 35}] [expr {$x1 - 35}]] net [list $low_net $high_net] {
        sense_p_paint viali [expr {$cx - 19}] [expr {$y0 + 17}] [expr {$cx + 19}] [expr {$y0 + 415}]
        sense_p_paint metal1 [expr {$cx - 25}] [expr {$y0 + 5}] [expr {$cx + 25}] [expr {$y0 + 427}]
        sense_p_terminal $channel $net m1 $cx [expr {$y0 + 20}]
    }
    return $area
}

# MIM capacitor with both plates brought out on metal 4 to the trunks
proc sense_p_mim {name w l x y top_net bottom_net lift} {
    global trunk_half
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set area [box values]
    lassign [sense_p_bbox mimcapcontact $area] tx0 ty0 tx1 ty1
    lassign [sense_p_bbox via3 $area] bx0 by0 bx1 by1
    lassign $area ax0 ay0 ax1 ay1

    # top plate up and over to its trunk
    set route_y [expr {$ay1 + $lift}]
    set trunk [sense_p_trunk_x $top_net]
    sense_p_paint metal4 [expr {$tx0 + 40}] [expr {$ty1 - 40}] [expr {$tx0 + 160}] [expr {$route_y + 40}]
    sense_p_paint metal4 [expr {$tx0 + 40}] [expr {$route_y - 40}] [expr {$trunk + 35}] [expr {$route_y + 40}]
    sense_p_via3 $trunk $route_y
    global trunk_reach
    lappend trunk_reach($top_net) $route_y

    # bottom plate down and over to its trunk
    set route_y [expr {$ay0 - $lift}]
    set trunk [sense_p_trunk_x $bottom_net]
    sense_p_paint metal4 [expr {$bx0 - 16}] [expr {$route_y - 40}] [expr {$bx1 + 16}] [expr {$by0 + 40}]
    sense_p_paint metal4 [expr {$bx0 - 16}] [expr {$route_y - 40}] [expr {$trunk + 35}] [expr {$route_y + 40}]
    sense_p_via3 $trunk $route_y
    lappend trunk_reach($bottom_net) $route_y
    return $area
}

# MIM capacitor whose top plate drops on metal 4 at drop_x through via 3 onto
# the tracks at drop_ys, and whose bottom plate runs up and over to its trunk
proc sense_p_mim_drop {name w l x y drop_x drop_ys bottom_net lift} {
    global trunk_reach
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set area [box values]
    lassign [sense_p_bbox mimcapcontact $area] tx0 ty0 tx1 ty1
    lassign [sense_p_bbox via3 $area] bx0 by0 bx1 by1
    lassign $area ax0 ay0 ax1 ay1

    set ys [lsort -integer $drop_ys]
    sense_p_paint metal4 [expr {$drop_x - 40}] [expr {[lindex $ys 0] - 40}] \
        [expr {$drop_x + 40}] [expr {$ty0 + 80}]
    foreach drop_y $ys {sense_p_via3 $drop_x $drop_y}

    set route_y [expr {$ay1 + $lift}]
    set trunk [sense_p_trunk_x $bottom_net]
    sense_p_paint metal4 [expr {$bx0 - 16}] [expr {$by1 - 40}] [expr {$bx1 + 16}] [expr {$route_y + 40}]
    sense_p_paint metal4 [expr {$trunk - 35}] [expr {$route_y - 40}] [expr {$bx1 + 16}] [expr {$route_y + 40}]
    sense_p_via3 $trunk $route_y
    lappend trunk_reach($bottom_net) $route_y
    return $area
}

# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

# Ring of tap diffusion and contact; its local interconnect stays clear of
# metal 1, so stubs may cross it.
proc sense_p_ring {diffusion contact x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 [expr {$y0 + 82}] \
                               $x0 [expr {$y1 - 82}] $x1 $y1 \
                               $x0 $y0 [expr {$x0 + 82}] $y1 \
                               [expr {$x1 - 82}] $y0 $x1 $y1] {
        sense_p_paint $diffusion $a0 $b0 $a1 $b1
    }
    foreach {a0 b0 a1 b1} [list [expr {$x0 + 24}] [expr {$y0 + 24}] [expr {$x1 - 24}] [expr {$y0 + 58}] \
                               [expr {$x0 + 24}] [expr {$y1 - 58}] [expr {$x1 - 24}] [expr {$y1 - 24}] \
                               [expr {$x0 + 24}] [expr {$y0 + 24}] [expr {$x0 + 58}] [expr {$y1 - 24}] \
                               [expr {$x1 - 58}] [expr {$y0 + 24}] [expr {$x1 - 24}] [expr {$y1 - 24}]] {
        sense_p_paint $contact $a0 $b0 $a1 $b1
        sense_p_paint locali [expr {$a0 - 16}] [expr {$b0 - 16}] [expr {$a1 + 16}] [expr {$b1 + 16}]
    }
}

# straight tap band, for the latch-up distance in the middle of the array
proc sense_p_band {x0 x1 y} {
    sense_p_paint psubdiff $x0 [expr {$y - 41}] $x1 [expr {$y + 41}]
    sense_p_paint psc [expr {$x0 + 24}] [expr {$y - 17}] [expr {$x1 - 24}] [expr {$y + 17}]
    sense_p_paint locali [expr {$x0 + 8}] [expr {$y - 33}] [expr {$x1 - 8}] [expr {$y + 33}]
}

# ---------------------------------------------------------------------------
# Floorplan tables
# ---------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set row_origin 0

# unit arrays, slot by slot
set slots_u1 {dummy u30 mn0 u20 u31 u10 u00 u32 u21 mn1 u33 dummy}
set slots_u2 {dummy u34 mn2 u22 u35 mcf u11 u36 u23 mn3 u37 dummy}
set slots_u3 {dummy mpu0 uf0 uf1 mpu1 uf2 uf3 uf4 mpu2 uf5 uf6 mpu3 dummy}

proc sense_p_unit_row {slots offset tag} {
    global nfet
    set items {}
    set k 0
    foreach slot $slots {
        lappend items [list at [expr {$k * 5.0}]]
        switch -glob -- $slot {
            dummy {set strips {VSS VSS}; set gate VSS; set name x${tag}dummy$k}
            mn*   {set strips {VSS VN};  set gate VN;  set name x$slot}
            mcf   {set strips {VSS VCAS}; set gate VN; set name xmcf}
            mpu*  {set strips {VSS VPL}; set gate VN;  set name x$slot}
            uf*   {set strips {VSS VB};  set gate VN;  set name x$slot}
            u*    {set strips [list VSS [string toupper $slot]]; set gate VN; set name x$slot}
        }
        lappend items [list device $name $nfet 0.5 4 1 $strips $gate $offset]
        incr k
    }
    return $items
}

# trim switches in the middle of their unit's slot
proc sense_p_switch_row {slots} {
    global nfet
    set items {}
    set k 0
    foreach slot $slots {
        if {[regexp {^u([0-3])([0-9])$} $slot - bit index]} {
            set unit U$bit$index
            lappend items [list at [expr {$k * 5.0 + 1.0}]]
            lappend items [list device xs$bit$index $nfet 0.42 0.15 1 [list $unit VR] TRIMB$bit]
            lappend items [list at [expr {$k * 5.0 + 2.4}]]
            lappend items [list device xd$bit$index $nfet 0.42 0.15 1 [list VREP $unit] TRIM$bit]
        }
        incr k
    }
    return $items
}

# N row: the reference stack and the clamp replica, then the N side of the
# latch. The row is flipped so that its strips share channel 6 with the P
# side. Every device on node A sits in this row, the cascode and the
# feedback device in a well of their own, so that A stays a short track at
# the foot of channel 6. The restore switch sits right under its P half, and
# right of it every gate goes up into channel 6, so that the reset lines of
# channel 5 pass no other gate.
set row_nl [list \
    [list device xmq0 $nfet 1 2 1 {Q QS1} Q] \
    [list device xmq1 $nfet 1 2 1 {QS1 QS2} Q] \
    [list device xmq2 $nfet 1 2 1 {QS2 QS3} Q] \
    [list device xmq3 $nfet 1 2 1 {QS3 QS4} Q] \
    [list device xmq4 $nfet 1 2 1 {QS4 QS5} Q] \
    [list device xmq5 $nfet 1 2 1 {QS5 QS6} Q] \
    [list device xmq6 $nfet 1 2 1 {QS6 QS7} Q] \
    [list device xmq7 $nfet 1 2 1 {QS7 VSS} Q] \
    [list device xmlk $nfet 0.42 0.5 1 {VCL KM} VCL] \
    [list device xmld0 $nfet 0.42 0.5 1 {KM KD1} KM far] \
    [list device xmld1 $nfet 0.42 0.5 1 {KD1 KD2} KM far] \
    [list device xmld2 $nfet 0.42 0.5 1 {KD2 KD3} KM far] \
    [list device xmld3 $nfet 0.42 0.5 1 {KD3 VSS} KM far] \
    [list gap 0.1] \
    [list device xmk3 $pfet 1 0.5 1 {VCAS VBC} VCAS] \
    [list tap VBC] \
    [list at 36.1] \
    [list device xmcl $nfet 0.42 0.5 1 {VDD A} VCL] \
    [list device xmu $nfet 1 2 1 {A VSS} Q] \
    [list gap 0.1] \
    [list device xmfb $pfet 0.42 0.15 1 {VDD A} B far] \
    [list device xmc $pfet 0.42 0.15 1 {A DS} VCAS] \
    [list tap VDD] \
    [list gap 0.4] \
    [list device xmd $nfet 0.42 0.5 1 {DD B} A far] \
    [list device xmds $nfet 0.84 0.15 1 {DD VSS} RSTB] \
    [list at 46.27] \
    [list device xmswn $nfet 0.42 0.15 1 {VB G} RST] \
    [list gap 0.5] \
    [list device xmk2 $nfet 0.42 4 1 {G VB} VK far] \
    [list device xmkd $nfet 0.42 2 1 {VB VK} VK far] \
    [list at 58.27] \
    [list device xi2n $nfet 0.42 0.15 1 {VSS C} B far] \
    [list at 59.36] \
    [list device xi3n $nfet 0.42 0.15 1 {D VSS} C far] \
    [list at 60.45] \
    [list device xi4n $nfet 0.64 0.15 1 {VSS DET} D far] \
    [list at 61.54] \
    [list device xir1n $nfet 0.42 0.15 1 {RSTB VSS} RST far] \
    [list at 62.63] \
    [list device xtb0n $nfet 0.42 0.15 1 {VSS TRIMB0} TRIM0 far] \
    [list at 63.72] \
    [list device xtb1n $nfet 0.42 0.15 1 {TRIMB1 VSS} TRIM1 far] \
    [list at 64.81] \
    [list device xtb2n $nfet 0.42 0.15 1 {VSS TRIMB2} TRIM2 far] \
    [list at 65.90] \
    [list device xtb3n $nfet 0.42 0.15 1 {TRIMB3 VSS} TRIM3 far] \
]

# P side of the latch over the long keeper sources, whose strips sit only
# at their ends, then a gap where DS and G cross, the B pull-ups and the
# same switching group as below
set row_pl [list \
    [list device xmkf0 $pfet 0.42 20 1 {VK KF} BIAS] \
    [list device xmkf1 $pfet 0.42 20 1 {KF VDD} BIAS] \
    [list at 46.1] \
    [list device xmsw $pfet 0.42 0.15 1 {VB G} RSTB] \
    [list device xmrb $pfet 0.42 0.15 1 {VDD B} RSTB] \
    [list gap 0.5] \
    [list device xmdp0 $pfet 0.42 0.15 1 {B VDD} VPL far] \
    [list device xmdp1 $pfet 0.42 0.15 1 {VDD B} VPL far] \
    [list device xmdp2 $pfet 0.42 0.15 1 {B VDD} VPL far] \
    [list device xmdp3 $pfet 0.42 0.15 1 {VDD B} VPL far] \
    [list device xmdp4 $pfet 0.42 0.15 1 {B VDD} VPL far] \
    [list device xmdp5 $pfet 0.42 0.15 1 {VDD B} VPL far] \
    [list device xmdp6 $pfet 0.42 0.15 1 {B VDD} VPL far] \
    [list device xmdp7 $pfet 0.42 0.15 1 {VDD B} VPL far] \
    [list at 58.09] \
    [list device xi2p $pfet 0.42 0.15 1 {VDD C} B far] \
    [list device xi3p $pfet 0.42 0.15 1 {D VDD} C far] \
    [list device xi4p $pfet 1.26 0.15 1 {VDD DET} D far] \
    [list device xir1p $pfet 0.42 0.15 1 {RSTB VDD} RST far] \
    [list device xtb0p $pfet 0.42 0.15 1 {VDD TRIMB0} TRIM0 far] \
    [list device xtb1p $pfet 0.42 0.15 1 {TRIMB1 VDD} TRIM1 far] \
    [list device xtb2p $pfet 0.42 0.15 1 {VDD TRIMB2} TRIM2 far] \
    [list device xtb3p $pfet 0.42 0.15 1 {TRIMB3 VDD} TRIM3 far] \
]

set sense_row_x [expr {45.2 - 6.5 * 3.02}]

# bias mirror and the diodes of the latch bias, then the sense device in the
# middle of its replica and reference units
set row_p1 [list \
    [list device xmb0 $pfet 1 2 1 {BIAS VDD} BIAS] \
    [list device xmb1 $pfet 1 2 1 {VN NB1} BIAS] \
    [list device xmb2 $pfet 1 2 1 {NB1 NB2} BIAS] \
    [list device xmb3 $pfet 1 2 1 {NB2 NB3} BIAS] \
    [list device xmb4 $pfet 1 2 1 {NB3 VDD} BIAS] \
    [list device xmcr $pfet 0.42 0.5 1 {VDD VBC} VBC] \
    [list device xmpd $pfet 0.42 0.15 1 {VPL VDD} VPL] \
    [list device xmlf $pfet 0.42 0.15 1 {VDD VCL} VPL] \
    [list at $sense_row_x] \
    [list device xpdummy0 $pfet 2 0.5 3 {VDD VDD VDD VDD} VDD] \
    [list device xmp0 $pfet 2 0.5 3 {Q RQ1 Q RQ1} VR] \
    [list device xmp1 $pfet 2 0.5 3 {RQ2 RQ1 RQ2 RQ1} VR] \
    [list device xmp2 $pfet 2 0.5 3 {RQ2 RQ3 RQ2 RQ3} VR] \
    [list device xmp3 $pfet 2 0.5 3 {RQ4 RQ3 RQ4 RQ3} VR] \
    [list device xmr0 $pfet 2 0.5 3 {VREP RP1 VREP RP1} VREP] \
    [list device xms $pfet 2 0.5 3 {DS VDD DS VDD} G] \
    [list device xmr1 $pfet 2 0.5 3 {VDD RP1 VDD RP1} VREP] \
    [list device xmp4 $pfet 2 0.5 3 {RQ4 RQ5 RQ4 RQ5} VR] \
    [list device xmp5 $pfet 2 0.5 3 {RQ6 RQ5 RQ6 RQ5} VR] \
    [list device xmp6 $pfet 2 0.5 3 {RQ6 RQ7 RQ6 RQ7} VR] \
    [list device xmp7 $pfet 2 0.5 3 {VDD RQ7 VDD RQ7} VR] \
    [list device xpdummy1 $pfet 2 0.5 3 {VDD VDD VDD VDD} VDD] \
]

# DS crosses the P latch row from the cascode to the sense device, and the
# gate capacitor lands on G in channel 6
set jumpers [list \
    [list DS [sense_p_um 43.35] 6 7] \
]
set landings [list \
    [list G [sense_p_um 45.2] 6] \
]

# ---------------------------------------------------------------------------
# Channel tracks and trunks
# ---------------------------------------------------------------------------

set resistor_fingers 46
set resistor_l       12.14   ;# 46 fingers extract as 560 um
set tie_fingers      6
set tie_l            10.51   ;# 6 fingers extract as 59.5 um
set trunk_origin      [sense_p_um 67.8]
set trunk_origin_left [sense_p_um -1.0]

# TRACKS BEGIN
set trunk_nets {RSTB RST DET TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIM0 TRIM1 TRIM2 TRIM3}
set trunk_nets_left {VSS VDD VN VR VREP VB VPL VCAS Q BIAS VBC VCL WELL}
set channel_tracks(0) {
    {TRIMB3}
    {TRIMB2}
    {TRIMB1}
    {TRIMB0}
    {TRIM3}
    {TRIM2}
    {TRIM1}
    {TRIM0}
}
set channel_tracks(1) {
    {VSS}
    {VN U33}
    {U30 U20 U31 U10 U00 U32 U21}
    {VR}
    {VREP}
}
set channel_tracks(2) {
    {VSS}
    {VN}
}
set channel_tracks(3) {
    {VN U37}
    {U34 U22 U35}
    {VR}
    {VREP}
    {VCAS U11 U36 U23}
    {VSS}
}
set channel_tracks(4) {
    {TRIMB3}
    {TRIMB2}
    {TRIMB1}
    {TRIM3}
    {TRIM2}
    {TRIM1}
    {VSS}
    {VPL}
    {VB}
}
# Track 1 of channel 5 stays empty, because the Q, VCL and VCAS gates
# coming down from the N row meet the VN gates coming up from the unit row.
# In channel 6 the tracks that hold only trim and reset nets at the right
# keep A, DS, G and B off the rail and bias tracks on their left stretch.
set channel_tracks(5) {
    {VN}
    {}
    {Q}
    {VCL}
    {VCAS}
    {VDD}
    {RSTB}
    {RST}
    {VSS}
}
set channel_tracks(6) {
    {Q QS1 QS2 QS3 QS4 QS5 QS6 QS7 KD1 KD2 KD3 A C DET}
    {KM DD TRIM0}
    {VSS}
    {VB RSTB}
    {VK TRIMB0}
    {VCL TRIM1}
    {DS D}
    {VCAS TRIMB1}
    {KF G}
    {VBC TRIMB2}
    {VPL TRIMB3}
    {TRIM2}
    {B TRIM3}
    {RST}
    {VDD}
}
set channel_tracks(7) {
    {VDD}
    {VN RSTB}
    {VSS}
    {BIAS RQ3 RP1 RQ5 RQ7}
    {Q RQ2 RQ4 RQ6}
    {NB1 NB2 NB3 RQ1}
    {VREP}
    {VBC}
    {VPL}
    {VCL DS}
}
set channel_tracks(8) {
    {BIAS G}
    {VBC}
    {VPL}
    {VDD}
    {VR}
    {VREP}
    {VB}
    {WELL}
}
for {set i 0} {$i < 9} {incr i} {set channel_skip($i) 0; set channel_extra($i) 0}

# The dummy gates of the last unit row rise to the top of channel 5, under
# the gate stacks of the flipped N row.
set channel_extra(5) 40

# The reset lines of channels 5 and 7 run along the ends of the mirror,
# keeper and reference rows, so the rail tracks beside them go on to the
# trunks.
set shields [list \
    [list 5 VDD [expr {[sense_p_trunk_x RST] + 100}]] \
    [list 5 VSS [expr {[sense_p_trunk_x RST] + 100}]] \
    [list 7 VSS [expr {[sense_p_trunk_x RSTB] + 100}]] \
]
# TRACKS END

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

set rows [list \
    [list 1 [sense_p_switch_row $slots_u1]] \
    [list 0 [sense_p_unit_row $slots_u1 -1.0 u1]] \
    [list 1 [sense_p_unit_row $slots_u2 1.0 u2]] \
    [list 0 [sense_p_switch_row $slots_u2]] \
    [list 0 [sense_p_unit_row $slots_u3 0 u3]] \
    [list 1 $row_nl] \
    [list 0 $row_pl] \
    [list 0 $row_p1] \
]

set y 0
set index 0
foreach row $rows {
    lassign $row flip items
    set channel_y($index) $y
    set y [expr {$y + [sense_p_channel_height $index]}]
    set row_y($index) [expr {$y + $row_margin}]
    set row_top($index) [sense_p_row $index $row_y($index) $flip $items]
    set y [expr {$row_top($index) + $row_margin}]
    incr index
}

# resistor channel, then the snakes, which reach over the left trunks, and
# the capacitors above them
set resistor_channel $index
set channel_y($index) $y
set y [expr {$y + [sense_p_channel_height $index]}]
set resistor_y [expr {$y + 100}]
set x [expr {[sense_p_trunk_x [lindex $trunk_nets_left end]] + 60}]
set area [sense_p_snake xrf $resistor_l $resistor_fingers $x $resistor_y VREP VB $index]
set x [expr {[lindex $area 2] + 200}]
set area [sense_p_snake xrt $resistor_l $resistor_fingers $x $resistor_y VR VREP $index]
set resistor_top [lindex $area 3]
set x [expr {[lindex $area 2] + 200}]
set area [sense_p_snake xrtie $tie_l $tie_fingers $x $resistor_y WELL VDD $index]
set resistor_top [expr {max($resistor_top, [lindex $area 3])}]

set cap_y [expr {$resistor_y + [sense_p_um 1.0]}]
sense_p_mim xcvb 10 10 [sense_p_um 8.0] $cap_y VB VSS 180

# The gate capacitor sits over the snakes right above the sense device. Its
# top plate drops on metal 4 straight over the sense gate, which it meets in
# channel 8, to the G track of channel 6, because metal 4 loads G less than
# a metal 3 jumper through the rows and channel 7 would.
set gate_x [sense_p_um 45.2]
set cap_x [expr {$gate_x - [sense_p_um 5.0]}]
sense_p_mim_drop xcc 9.85 9.85 $cap_x $cap_y $gate_x \
    [list [sense_p_track_y 6 G] [sense_p_track_y 8 G]] WELL 360

# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

# n-well ring of both PMOS rows, tied to VDD through a stub in channel 6
set well_x0 [expr {$row_origin - 300}]
set well_x1 [expr {$row_origin + [sense_p_um 66.45] + 300}]
set well_y0 [expr {$row_y(6) - 230}]
set well_y1 [expr {$row_top(7) + 230}]
sense_p_ring nsubdiff nsc $well_x0 $well_y0 $well_x1 $well_y1
sense_p_paint nwell [expr {$well_x0 - 40}] [expr {$well_y0 - 40}] \
    [expr {$well_x1 + 40}] [expr {$well_y1 + 40}]
sense_p_mcon [expr {$row_origin - 150}] [expr {$well_y0 + 41}]
sense_p_terminal 6 VDD m1 [expr {$row_origin - 150}] [expr {$well_y0 + 41}]

# substrate ring round the whole cell, tied to the VSS trunk
set ring_x0 [expr {$trunk_origin_left - [llength $trunk_nets_left] * $trunk_pitch - 300}]
set ring_x1 [expr {[sense_p_trunk_x [lindex $trunk_nets end]] + 335}]
set ring_y0 -500
set ring_y1 [expr {$resistor_top + 400}]
sense_p_ring psubdiff psc $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach channel {2 5} {
    set band_y [expr {$channel_y($channel) + [sense_p_channel_height $channel] / 2}]
    sense_p_band $ring_x0 $ring_x1 $band_y
}
set vss_x [sense_p_trunk_x VSS]
set vss_y [expr {$ring_y0 + 41}]
sense_p_mcon $vss_x $vss_y
sense_p_via1 $vss_x $vss_y
sense_p_via2 $vss_x $vss_y
lappend trunk_reach(VSS) $vss_y

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

sense_p_wire_channels
sense_p_wire_trunks

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# labels on metal 3 at the foot of each trunk, in the order of the subcircuit
set index 1
foreach net {VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS} {
    set tx [sense_p_trunk_x $net]
    set ty [lindex [lsort -integer $trunk_reach($net)] 0]
    box values [expr {$tx - 30}] [expr {$ty - 30}] [expr {$tx + 30}] [expr {$ty + 30}]
    label $net c metal3
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
set area [box values]
set width  [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}]
set height [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}]
puts [format "sense_p: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
gds write [file join $out sense_p.gds]
quit -noprompt
