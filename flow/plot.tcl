# ---------------------------------------------------------------------------
# plot.tcl  Writes doc/trim_search_layout.png from the routed trim search
# ---------------------------------------------------------------------------

# Run in openroad with QT_QPA_PLATFORM=offscreen once flow/trim_search.tcl
# has routed the design into build/flow. The GUI draws the picture hidden
# and returns.

set root    [file dirname [file dirname [file normalize [info script]]]]
set picture [file join $root doc trim_search_layout.png]

read_db [file join $root build flow results sky130hd trim_search base 6_final.odb]
file delete $picture

# 0.2 um a pixel keeps the picture near 520 pixels and under 200 kB.
gui::show [list apply {{file} {
    gui::fit
    gui::set_display_controls "*" visible false
    foreach group {Layers Nets Instances "Shape Types"} {
        gui::set_display_controls "$group/*" visible true
    }
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -resolution 0.2 $file
}} $picture] false

if {![file exists $picture]} {
    puts stderr "plot.tcl: $picture was not written"
    exit 1
}
puts "plot: $picture, [file size $picture] bytes"
