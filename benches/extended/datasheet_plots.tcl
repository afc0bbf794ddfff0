#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet_plots.tcl  Draws the datasheet's curves from bench runs
# ----------------------------------------------------------------------------
# tclsh datasheet_plots.tcl RUN_DIR WAVE_DIR OUT_DIR
# RUN_DIR holds the detect and thresholds runs and WAVE_DIR the waveform run of
# `signoff sim ... --out` (make datasheet-plots). The pictures are written to
# OUT_DIR through ImageMagick.

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures printed by a bench as "name = number"
proc figures {path} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([a-z0-9_]+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc figure {values name path} {
    if {![dict exists $values $name]} { fail "$path prints no $name" }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

set width  560
set height 340
set left   70
set right  175
set top    48
set bottom 50

proc scale_x {x range} {
    global width left right
    lassign $range low high
    return [expr {$left + ($x - $low) / double($high - $low) * ($width - $left - $right)}]
}

proc scale_y {y range} {
    global height top bottom
    lassign $range low high
    return [expr {$height - $bottom - ($y - $low) / double($high - $low) * ($height - $top - $bottom)}]
}

# Round tick steps of 1, 2 or 5 times a power of ten
proc ticks {range} {
    lassign $range low high
    set raw [expr {($high - $low) / 6.0}]
    set power [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} break
    }
    set values {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} \
            {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $values
}

proc label {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# series: list of {name colour marker points}, points as a flat x y list;
# marker 0 draws a line, 1 a line with dots, 2 dots alone
proc draw {path title xlabel ylabel xrange yrange series} {
    global width height left right top bottom
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    append mvg "font DejaVu-Sans\nfont-size 11\nstroke-width 1\n"

    # frame and grid
    foreach value [ticks $xrange] {
        set x [scale_x $value $xrange]
        append mvg "stroke #dddddd\nline $x,$y0 $x,$y1\nstroke none\nfill black\n"
        append mvg "text [expr {$x - 8}],[expr {$y0 + 15}] '[label $value]'\n"
    }
    foreach value [ticks $yrange] {
        set y [scale_y $value $yrange]
        append mvg "stroke #dddddd\nline $x0,$y $x1,$y\nstroke none\nfill black\n"
        append mvg "text [expr {$x0 - 45}],[expr {$y + 4}] '[label $value]'\n"
    }
    append mvg "stroke black\nfill none\nrectangle $x0,$y1 $x1,$y0\n"
    append mvg "stroke none\nfill black\nfont-size 13\ntext $x0,18 '$title'\n"
    append mvg "font-size 11\ntext [expr {($x0 + $x1) / 2 - 30}],[expr {$height - 12}] '$xlabel'\n"
    append mvg "text 6,[expr {$y1 - 10}] '$ylabel'\n"

    # curves and legend
    set row 0
    foreach entry $series {
        lassign $entry name colour marker points
        set coordinates {}
        foreach {x y} $points {
            lappend coordinates "[scale_x $x $xrange],[scale_y $y $yrange]"
        }
        append mvg "stroke $colour\nstroke-width 2\nfill none\n"
        if {$marker != 2 && [llength $coordinates] > 1} {
            append mvg "polyline [join $coordinates { }]\n"
        }
        if {$marker} {
            foreach point $coordinates {
                lassign [split $point ,] x y
                append mvg "circle $x,$y [expr {$x + 3}],$y\n"
            }
        }
        set legend_y [expr {$y1 + 12 + 18 * $row}]
        append mvg "line [expr {$x1 + 12}],$legend_y [expr {$x1 + 32}],$legend_y\n"
        append mvg "stroke none\nfill black\nstroke-width 1\n"
        append mvg "text [expr {$x1 + 38}],[expr {$legend_y + 4}] '$name'\n"
        incr row
    }

    set mvg_path [file rootname $path].mvg
    set handle [open $mvg_path w]
    puts -nonewline $handle $mvg
    close $handle
    if {[catch {exec convert -size ${width}x${height} mvg:$mvg_path -strip $path} message]} {
        fail "convert could not draw $path: $message"
    }
    file delete $mvg_path
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {$argc != 3} { fail "usage: tclsh datasheet_plots.tcl RUN_DIR WAVE_DIR OUT_DIR" }
lassign $argv run_dir wave_dir out_dir
file mkdir $out_dir

set corners {
    tt_1v80_27c  27   "tt 1.80 V 27 C"   #1f77b4
    ss_1v62_m40c m40  "ss 1.62 V -40 C"  #2ca02c
    ff_1v98_105c 105  "ff 1.98 V 105 C"  #d62728
}

# ----------------------------------------------------------------------------
# Trip point against code
# ----------------------------------------------------------------------------

foreach side {n p} well {p-well n-well} {
    set series {}
    set low 0.0
    set high 0.0
    foreach {corner temperature name colour} $corners {
        set log [file join $run_dir spec thresholds $corner run.log]
        set values [figures $log]
        set points {}
        for {set code 1} {$code <= 15} {incr code} {
            set key ${side}_trip_mv_t${temperature}_code$code
            if {![dict exists $values $key]} continue
            set trip [dict get $values $key]
            lappend points $code $trip
            set low [expr {min($low, $trip)}]
            set high [expr {max($high, $trip)}]
        }
        if {[llength $points] < 20} { fail "$log gives fewer than ten codes for the [string toupper $side]-sensor" }
        lappend series [list $name $colour 1 $points]
    }
    draw [file join $out_dir trip_code_$side.png] \
        "[string toupper $side]-sensor trip point against code ($well, extracted)" \
        "code (1 = 0001, 15 = 1111)" "trip (mV at the gate)" \
        {0 16} [list [expr {floor($low / 20.0) * 20}] [expr {ceil($high / 20.0) * 20}]] $series
}

# ----------------------------------------------------------------------------
# Smallest caught charge at each corner
# ----------------------------------------------------------------------------

set series {}
set high 0.0
foreach {corner temperature name colour} $corners {
    set log [file join $run_dir spec detect $corner run.log]
    set values [figures $log]
    set n [figure $values n_qmin_fc $log]
    set p [figure $values p_qmin_fc $log]
    lappend series [list $name $colour 2 [list 1 $n 2 $p]]
    set high [expr {max($high, $n, $p)}]
}
draw [file join $out_dir qmin_corners.png] \
    "Smallest caught charge (extracted)" "1 = N-sensor, 2 = P-sensor" "charge (fC)" \
    {0.5 2.5} [list 0 [expr {ceil($high / 20.0) * 20}]] $series

# ----------------------------------------------------------------------------
# Detection waveform
# ----------------------------------------------------------------------------

# wrdata repeats the time column before each vector: t well t gate t a t det
foreach side {n p} strike {115e-6 118e-6} {
    set path [file join $wave_dir spec waveform tt_1v80_27c strike_$side.txt]
    set curves {well {} gate {} a {} det {}}
    set start {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} continue
        lassign $fields time well - gate - a - det
        if {![string is double -strict $time]} continue
        set since [expr {($time - $strike) * 1e9}]
        if {$since < -0.5 || $since > 6.0} continue
        if {$start eq ""} { set start [list $well $gate $a] }
        dict lappend curves well $since [expr {($well - [lindex $start 0]) * 1000}]
        dict lappend curves gate $since [expr {($gate - [lindex $start 1]) * 1000}]
        dict lappend curves a $since $a
        dict lappend curves det $since $det
    }
    if {[llength [dict get $curves det]] < 20} { fail "$path holds too few points around the strike" }
    draw [file join $out_dir strike_$side\_levels.png] \
        "[string toupper $side]-sensor, 50 fC strike at tt (extracted)" "time from the strike (ns)" \
        "step (mV)" {-0.5 6} {-60 60} [list \
            [list "well" #1f77b4 0 [dict get $curves well]] \
            [list "sense gate" #ff7f0e 0 [dict get $curves gate]]]
    draw [file join $out_dir strike_$side\_latch.png] \
        "[string toupper $side]-sensor latch, 50 fC strike at tt (extracted)" "time from the strike (ns)" \
        "level (V)" {-0.5 6} {0 2} [list \
            [list "node A" #2ca02c 0 [dict get $curves a]] \
            [list "DET" #d62728 0 [dict get $curves det]]]
}

puts "datasheet_plots: pictures written to $out_dir"
