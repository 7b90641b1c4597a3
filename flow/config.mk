export DESIGN_NAME     = bridgekey_ctrl
export DESIGN_NICKNAME = bridgekey_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# SOURCES
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/bridgekey_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is sourced again once the clock tree is built, and ORFS has dropped SDC_FILE by then.
export CTRL_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# A loose core keeps the detailed router's passes short.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
# The platform's tracks miss the cells' 0.48 x 0.42 um grid.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# One access point a pin is enough on these tracks. The default of three made the detailed route four times
# slower (16 minutes against 4 on two threads), and both ended with no violation.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 1

# FILL
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
