# Modulator on ihp-sg13g2
FLOW_ORFS_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR   := $(abspath $(FLOW_ORFS_DIR)/../..)

export DESIGN_NAME     = efb_modulator
export DESIGN_NICKNAME = efb_modulator
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/efb_modulator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ORFS_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Map for the corner that limits setup
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.62
export MAKE_TRACKS      = $(FLOW_ORFS_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves get at most 8 sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The SDC is read again once the tree exists, so port delays and repair see the built clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ORFS_DIR)/post_cts.tcl
export PROJECT_SDC            = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0
export TNS_END_PERCENT        = 100

# Routing
export FASTROUTE_TCL = $(FLOW_ORFS_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
