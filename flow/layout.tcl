# ============================================================================
# layout.tcl  -  Antennas, core area and cell count of the routed block
# ============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

set antennas [check_antennas -report_file $::env(CHECK_DIR)/antennas.rpt]

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# Fill and tap cells are left out of the count.
set cells 0
foreach inst [$block getInsts] {
    set type [[$inst getMaster] getType]
    if {$type ni {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
        incr cells
    }
}

set figures [open $::env(FIGURES) w]
puts $figures "antenna_violations $antennas"
puts $figures [format "core_area_um2 %.1f" $core_area]
puts $figures "cell_count $cells"
close $figures
