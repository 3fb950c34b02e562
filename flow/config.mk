# ============================================================================
# config.mk    Stock OpenROAD flow settings for phase_ctrl
# ============================================================================

flow_folder := $(abspath $(dir $(DESIGN_CONFIG)))
project     := $(abspath $(flow_folder)/..)

# design
export DESIGN_NAME            = phase_ctrl
export DESIGN_NICKNAME        = phase_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(project)/rtl/phase_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang

# constraints
# The flow unsets SDC_FILE before the hooks run, so they read the SDC
# under a name of their own.
export PHASE_CTRL_SDC        := $(flow_folder)/constraint.sdc
export SDC_FILE               = $(PHASE_CTRL_SDC)

# slow and fast corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# floorplan
# The power ring needs a core of 100 um or more, about 20 um inside the die,
# so the block sits in a core far larger than its cells.
export DIE_AREA               = 0 0 140 140
export CORE_AREA              = 20 20 120 120

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# timing repair after the tree
# The stock step repairs before the SDC's inverted clock exists, so the
# repair runs in the hook instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow_folder)/post_cts.tcl

# routing tracks on the cells' grid
export MAKE_TRACKS            = $(flow_folder)/tracks.tcl
export FASTROUTE_TCL          = $(flow_folder)/fastroute.tcl

# fill without decap cells, which break rule M1.b
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
