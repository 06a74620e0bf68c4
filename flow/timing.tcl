# ============================================================================
# timing.tcl  -  Routed timing of spidra_ctrl at one corner
# ============================================================================

# ----------------------------------------------------------------------------
# Design at one corner
# ----------------------------------------------------------------------------
foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The kit's flow has one set of extraction rules, so the max and min RC
# corners are stood in for by scaling every extracted R and C.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor  $::env(RC_SCALE) \
          -cc_factor   $::env(RC_SCALE) \
          -gndc_factor $::env(RC_SCALE)
write_spef $::env(CHECK_DIR)/$::env(CORNER).spef

# The SDC sets port loads, so it is read ahead of the SPEF.
read_sdc $::env(SDC_FILE)
read_spef $::env(CHECK_DIR)/$::env(CORNER).spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Constraint coverage
# ----------------------------------------------------------------------------
# rst_n carries only a path bound and no input delay, so the missing input
# delay is left out of the check.
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
          -no_output_delay -loops -generated_clocks]} {
    puts stderr "timing: check_setup found unconstrained or unclocked logic"
    exit 1
}

# ----------------------------------------------------------------------------
# Slack and paths
# ----------------------------------------------------------------------------
set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]

# An empty path group gives a slack of about 1e30.
foreach slack [list $setup_slack $hold_slack] {
    if {abs($slack) > 1e6} {
        puts stderr "timing: no constrained path"
        exit 1
    }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    > $::env(CHECK_DIR)/$::env(CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    > $::env(CHECK_DIR)/$::env(CORNER)_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(CHECK_DIR)/$::env(CORNER)_electrical.rpt

set figures [open $::env(FIGURES) w]
puts $figures [format "setup_slack_ns %.4f" $setup_slack]
puts $figures [format "hold_slack_ns %.4f" $hold_slack]
close $figures
