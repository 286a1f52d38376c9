# ==============================================================================
# config.mk  ORFS settings for lo_cal on ihp-sg13g2
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lo_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/lo_cal.sv
export SDC_FILE           = $(FLOW_DIR)/lo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Cells are mapped at the slow corner, where the divided clock binds.
export LIB_FILES = $(SLOW_LIB_FILES)

# The SDC computes the divided-clock period, which the platform's parser of
# the SDC can't read, so the target is given here as well.
export ABC_CLOCK_PERIOD_IN_PS = 1333

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.80

export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty limits every net to a fanout of 8, clock nets included. Without
# buffers along the tree the root drives all 16 leaf buffers.
#
# The divided clock's tree starts at lo_cal's own clock gate (div_gate). The
# platform lists sg13g2_lgcp_1 as dont_use, which keeps it out of mapping and
# resizing and leaves the instance as written.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
