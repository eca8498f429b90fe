# ------------------------------------------------------------------------------
# config.mk  salfa_test through the stock OpenROAD flow
# ------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME     = salfa_test
export DESIGN_NICKNAME = salfa_test
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)../rtl/salfa_test.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.35
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.02

# routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
