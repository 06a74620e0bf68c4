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

# Most registers are clocked through sg13g2_lgcp_1, which the platform
# appends to the dont-use list after this file is read. The list is set here
# with override, so that the platform's append is ignored.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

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
# at the root. At 4 MHz the skew between the gated branches and the root's
# own sinks needs no delay buffers, and buf_4 trees took over a third of the
# logic's power, so the tree is built of buf_1 with no latency balancing and
# no dummy loads. CTS_ARGS replaces the flow's arguments, so it repeats them.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_BUF_LIST       = sg13g2_buf_1
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -buf_list $(CTS_BUF_LIST) -no_insertion_delay -dont_use_dummy_load

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Decap cells inserted after detailed routing break the layout rules.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
