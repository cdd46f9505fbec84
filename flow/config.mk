# ==============================================================================
# config.mk : ORFS design configuration of the PWDC8 logic
# ==============================================================================
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = pwdc_control
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pwdc_control.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the phase encoding of the RTL, as the project's own synthesis does, so
# the flow times the same 32 registers as the gate-level benches.
export SYNTH_ARGS = -nofsm

export PRE_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/keep_cells.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair at both ends of the range, because the stock flow repairs only the
# corners it is given.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A utilisation rather than a fixed die, so the floorplan follows the RTL.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------
# Decap cells carry Metal1 across the cell, and filling comes after detailed
# routing, so only empty fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
