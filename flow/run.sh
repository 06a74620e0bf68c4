#!/usr/bin/env bash
# ============================================================================
# run.sh  -  Stock ORFS flow of spidra_ctrl and its routed figures
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow="$root/flow"
cores=2

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR/flow"
else
    work="$root/build/flow"
fi

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the ORFS Makefile"
for tool in make openroad yosys iverilog vvp klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/spidra_ctrl/base"
reports="$work/reports/ihp-sg13g2/spidra_ctrl/base"
check="$work/check"

# Reads a figure that must appear exactly once, as a number
figure() {
    local file="$1" key="$2" value
    [[ -s "$file" ]] || fail "$file is missing or empty"
    value="$(awk -v key="$key" '$1 == key { print $2; n++ } END { if (n != 1) exit 1 }' "$file")" \
        || fail "$key not found exactly once in $file"
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$key in $file is not a number: $value"
    echo "$value"
}

start=$SECONDS
rm -rf "$work"
mkdir -p "$check"

# ----------------------------------------------------------------------------
# Stock flow, RTL to GDS
# ----------------------------------------------------------------------------
echo "flow: ORFS for ihp-sg13g2 in $work" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$cores finish > "$work/flow.log" 2>&1 \
    || fail "ORFS failed, see $work/flow.log"

for file in 6_final.odb 6_final.v 6_final.gds; do
    [[ -s "$results/$file" ]] || fail "$results/$file is missing"
done

export RESULTS_DIR="$results"
export CHECK_DIR="$check"
export SDC_FILE="$flow/spidra_ctrl.sdc"
export RCX_RULES="$platform/rcx_patterns.rules"

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The router's report lists what is left after its last pass, one "violation
# type" line each, and its log gives their number, so the two must agree.
drc_report="$reports/5_route_drc.rpt"
route_log="$work/logs/ihp-sg13g2/spidra_ctrl/base/5_2_route.log"
[[ -f "$drc_report" ]] || fail "$drc_report is missing"
[[ -f "$route_log" ]] || fail "$route_log is missing"
drc=$(grep -c "^violation type" "$drc_report" || true)
drc_logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -1)
[[ -n "$drc_logged" ]] || fail "$route_log gives no violation count"
[[ "$drc" == "$drc_logged" ]] || fail "$drc_report lists $drc violations, $route_log $drc_logged"

FIGURES="$check/layout.txt" openroad -no_init -threads $cores -exit "$flow/layout.tcl" \
    > "$check/layout.log" 2>&1 || fail "layout check failed, see $check/layout.log"
antennas=$(figure "$check/layout.txt" antenna_violations)
core_area=$(figure "$check/layout.txt" core_area_um2)
cells=$(figure "$check/layout.txt" cell_count)

# The SAR, result and step registers are clocked through the library's gate
# cell, instantiated by name in the RTL, so the routed netlist must hold it.
clock_gates=$(grep -cE "^ *sg13g2_lgcp_1 " "$results/6_final.v" || true)

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------
# Wire R and C are scaled up by 11 % at the slow corner and down by 11 % at
# the fast one. The SDC holds the 5 % early and late derates.
declare -A scale=([slow]=1.11 [fast]=0.89)
declare -A libs=(
    [slow]="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
setup_slack=""
hold_slack=""

for corner in slow fast; do
    CORNER=$corner CORNER_LIBS="${libs[$corner]}" RC_SCALE=${scale[$corner]} \
        FIGURES="$check/$corner.txt" \
        openroad -no_init -threads $cores -exit "$flow/timing.tcl" \
        > "$check/$corner.log" 2>&1 || fail "timing at $corner failed, see $check/$corner.log"
    setup=$(figure "$check/$corner.txt" setup_slack_ns)
    hold=$(figure "$check/$corner.txt" hold_slack_ns)
    echo "corner $corner: setup slack $setup ns, hold slack $hold ns"
    setup_slack=$(awk -v a="$setup" -v b="$setup_slack" 'BEGIN { print (b == "" || a < b) ? a : b }')
    hold_slack=$(awk -v a="$hold" -v b="$hold_slack" 'BEGIN { print (b == "" || a < b) ? a : b }')
done

# ----------------------------------------------------------------------------
# Power over a conversion workload
# ----------------------------------------------------------------------------
# Activity comes from a zero-delay simulation of the routed netlist through 32
# 10-bit conversions of fixed-seed inputs at code centres, with every pin's
# activity read from the VCD. Power is taken at the typical corner (1.2 V, 25 C) with nominal
# extraction. Zero delay leaves glitches out.
iverilog -g2012 -I "$root/benches/logic" -o "$check/workload.vvp" "$flow/workload.sv" \
    "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" > "$check/workload.log" 2>&1 \
    || fail "workload did not compile, see $check/workload.log"
vvp -n "$check/workload.vvp" +vcd="$check/workload.vcd" >> "$check/workload.log" 2>&1 \
    || fail "workload failed, see $check/workload.log"

VCD_FILE="$check/workload.vcd" TYP_LIBS="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    openroad -no_init -threads $cores -exit "$flow/power.tcl" \
    > "$check/power.log" 2>&1 || fail "power analysis failed, see $check/power.log"

annotated=$(figure "$check/activity.rpt" vcd)
unannotated=$(figure "$check/activity.rpt" unannotated)
[[ $annotated -gt 0 && $unannotated -eq 0 ]] || fail "pins without workload activity, see $check/activity.rpt"
power_w=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["Total"]["total"])' \
    "$check/power.json") || fail "$check/power.json cannot be read"
[[ "$power_w" =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "total power is not a number: $power_w"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "flow finished in $((SECONDS - start)) s"
echo "route_violations = $((drc + antennas))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
awk -v p="$power_w" 'BEGIN { printf "logic_power_uw = %.2f\n", p * 1e6 }'
echo "core_area_um2 = $core_area"
echo "cell_count = $cells"
echo "clock_gates = $clock_gates"
