# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of the trim search
# ---------------------------------------------------------------------------

export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# Pins sit in a 4 um margin, clear of the rails of the outer rows.
export CORE_MARGIN        = 4

# Corners
# The slow and fast Liberty are the project's ss 1.62 V -40 C and
# ff 1.98 V 105 C corners, at the kit's nearest supplies.
KIT_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The clock tree step repairs nothing itself. The hook reads the SDC again
# once the tree is built, so that port delays count from its mean arrival,
# and repairs from there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/trim_search.tcl
