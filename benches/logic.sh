#!/usr/bin/env bash
# ============================================================================
# logic.sh  -  Icarus bench and reset test of spidra_ctrl
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"

# ---------------------------------------------------------------------------
# Compile and run one top, then print its one figure
# ---------------------------------------------------------------------------
# The simulation log goes to stderr without its figure line, so that stdout
# carries the figure alone and the command log holds it once.
# A failed check is a count in the figure, while a failed compile, a crash,
# the bench's own time-out or a missing figure line ends the script.
run() {
    local top=$1 figure=$2
    local log="$out/$top.log"

    if ! iverilog -g2012 -Wall -I "$root/benches/logic" -s "$top" -o "$out/$top.vvp" \
            "$root/rtl/spidra_ctrl.sv" "$root/benches/logic/$top.sv" \
            > "$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log" >&2
        echo "logic: compilation of $top failed" >&2
        exit 1
    fi
    cat "$out/$top.compile.log" >&2

    if ! vvp -n "$out/$top.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "logic: simulation of $top failed" >&2
        exit 1
    fi
    grep -vE "^$figure = " "$log" >&2 || true

    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "logic: $top printed $lines lines of $figure, expected 1" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
}

run tb_spidra_ctrl failures
run tb_spidra_reset unknown_outputs
