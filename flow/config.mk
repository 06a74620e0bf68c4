# ============================================================================
# config.mk  -  ORFS design configuration of spidra_ctrl
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = spidra_ctrl
export DESIGN_NICKNAME    = spidra_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/spidra_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/spidra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.70

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so
# they are laid again on that grid.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock nets too, at the leaves and
# at the root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Decap cells inserted after detailed routing break the layout rules.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
