# ==========================================================================
# config.mk  ORFS design configuration of the sequencer
# ==========================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Pins are kept off the left and right edges. There the ring drops a via
# stack onto every Metal1 rail, and a Metal3 pin between two stacks left one
# spacing violation that the detailed router took twenty iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------

export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# --------------------------------------------------------------------------
# Fill
# --------------------------------------------------------------------------

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

# One thread keeps the run to a few CPU-minutes on a shared machine.
export NUM_CORES ?= 1
