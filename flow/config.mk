export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = hantic_ctrl
export DESIGN_NICKNAME = hantic_ctrl

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(realpath $(FLOW_DIR)/../rtl/hantic_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Both corners are repaired, not only the typical one that the flow loads by default
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. The repair after the tree runs in
# post_cts.tcl.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# The flow fills after detailed routing, so decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
