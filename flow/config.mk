# ==============================================================================
# config.mk  OpenROAD flow settings of the calibration engine
# ==============================================================================
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
ENGINE_RTL  ?= $(PROJECT_DIR)/rtl/calibration_engine.sv

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = calibration_engine
export DESIGN_NICKNAME    = calibration_engine
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ENGINE_RTL)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME         ?= $(PROJECT_DIR)/build/flow

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# The platform's tracks miss the cells' grid of 0.48 um by 0.42 um, so the
# tracks follow the cells and the global router keeps 30% of each layer free.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Repair and routing
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# Decap cells break the kit's rule M1.b, so the gaps take fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Final figures
# ------------------------------------------------------------------------------
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_rules.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
