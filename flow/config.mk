# ORFS design configuration of the trim controller on ihp-sg13g2

TRIM_CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TRIM_CTRL_FLOW_DIR)/../rtl/trim_ctrl.sv)
export SDC_FILE = $(TRIM_CTRL_FLOW_DIR)/trim_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export TRIM_CTRL_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TRIM_CTRL_FLOW_DIR)/make_tracks.tcl

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree (the Liberty fanout limit of 8 holds on the clock too)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_CTRL_FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(TRIM_CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
