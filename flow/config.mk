export PLATFORM    = asap7
export DESIGN_NAME = jinrel_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE           = $(DESIGN_DIR)/jinrel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# slow corner for synthesis, both corners for repair
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
# one site of padding on each side eases pin access on M1 and shortens
# the detailed router's run
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
# the SDC is read again after the tree, under a name that the flow leaves set
export HOLD_SLACK_MARGIN      = 30
export SETUP_SLACK_MARGIN     = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export JINREL_SDC             = $(SDC_FILE)
export SKIP_LAST_GASP         = 1

# setup repair follows the worst endpoint alone, so a broken constraint no
# longer costs minutes of repair on endpoints that cannot be met. The clean
# layout had at most one endpoint inside the margin and came out the same at
# 0 and 100 %, which must be checked again when the design or the SDC changes
export TNS_END_PERCENT = 0

export NUM_CORES = 2
