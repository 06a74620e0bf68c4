#!/usr/bin/env bash
# ============================================================================
# run.sh  -  Tests of the endpoint-line measurement
# ============================================================================
set -u
cd "$(dirname "$0")/../.."
work=build/tests/endpoints
mkdir -p "$work"
source tests/figures.sh

# Runs known.sp with the measurement and the valid fall of the low frame, and
# prints its figures as "name value".
measure() {
    sed -e "s#ENDPOINTS#$PWD/benches/endpoints.ctl#" -e "s#FALL_LOW#$1#" \
        tests/endpoints/known.sp > "$work/known_$1.sp"
    ngspice -b "$work/known_$1.sp" > "$work/known_$1.log" 2>&1
    figures_of "$work/known_$1.log"
}

# ---------------------------------------------------------------------------
# Known ends
# ---------------------------------------------------------------------------
# edges at 3.2 and 1019 LSB of trial codes 3 and 1023, so a step of
# 1015.8/1020 LSB and a line through 3.2 - 3 * 1015.8/1020 LSB at code 0, each
# edge within 0.001 LSB, far inside the 0.4 LSB that a swapped residue moves it
lsb=$(awk 'BEGIN {print 0.5 / 1024}')
figures=$(measure 1)
check m_low      3 0
check m_high     1023 0
check edge_low   "$(awk -v l="$lsb" 'BEGIN {print 3.2 * l}')" 5e-7
check line_gain  "$(awk 'BEGIN {print 1015.8 / 1020}')" 1e-6
check line_shift "$(awk -v l="$lsb" 'BEGIN {print (3.2 - 3 * 1015.8 / 1020) * l}')" 5e-7

# ---------------------------------------------------------------------------
# A read-out that never comes
# ---------------------------------------------------------------------------
# The low frame's result is asked for at a third fall of valid, which the
# waveform does not have, so no line may come out.
figures=$(measure 3)
check_absent "missing read-out" line_gain line_shift

echo "endpoint tests: $failures misses"
[ "$failures" -eq 0 ]
