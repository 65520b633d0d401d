# ==============================================================================
# config.mk  stock OpenROAD flow settings for the logic
# ==============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = mountfold_logic
export DESIGN_NICKNAME    = mountfold_logic
export PLATFORM           = sky130hd

# read_verilog stops at the return in ones(), so the built-in slang reads the file
export VERILOG_FILES      = $(PROJECT_DIR)/logic/mountfold_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/mountfold_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# ss at 1.6 V and 100 C and ff at 1.95 V and -40 C bracket the stage's supply
# of 1.7 to 1.9 V and its -20 to 70 C
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The bench times the routed block with the kit's extraction rules, not the
# flow's, so hold is repaired with 0.1 ns to spare.
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# With the default 1 um margin a pin on met3 sat against the supply vias of
# the last met4 stripe, which the router could not clear.
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60

# conb_1 beside some cells breaks npc.2, so every legalisation pads it
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/tie_padding.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# A clean route of this block converges in a few iterations. The cap makes a
# route that can't converge fail within the bench's time.
export DETAILED_ROUTE_END_ITERATION = 20
