# ----------------------------------------------------------------------------
# extract_cells.tcl  Junction extraction of the monitored cells
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     extract_cells.tcl   (with FIXTURE_OUT and FIXTURE_CELLS in the environment)

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set out     $::env(FIXTURE_OUT)
file mkdir $out
cd $out

foreach cell $::env(FIXTURE_CELLS) {
    load $library/sky130_fd_sc_hd__$cell.mag
    select top cell

    # Capacitance only: resistance extraction adds nothing the fixture uses
    extract do local
    extract no all
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice -o $out/$cell.spice
}
quit -noprompt
