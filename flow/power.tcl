# ============================================================================
# power.tcl  -  Logic power of spidra_ctrl over a conversion workload
# ============================================================================

foreach lib $::env(TYP_LIBS) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CHECK_DIR)/typ.spef

read_sdc $::env(SDC_FILE)
read_spef $::env(CHECK_DIR)/typ.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Activity from the gate-level workload
# ----------------------------------------------------------------------------
read_vcd -scope workload/dut $::env(VCD_FILE)
report_activity_annotation > $::env(CHECK_DIR)/activity.rpt
report_power -digits 5 > $::env(CHECK_DIR)/power.rpt
report_power -digits 5 -format json > $::env(CHECK_DIR)/power.json
