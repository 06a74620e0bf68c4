#!/usr/bin/env bash
# ============================================================================
# run.sh  -  Tests of the sine fit of held samples
# ============================================================================
set -u
cd "$(dirname "$0")/../.."
work=build/tests/sine_fit
mkdir -p "$work"
source tests/figures.sh

# Runs known.sp with two frame errors, a stop time and a frame count, and
# prints its figures as "name value".
measure() {
    local name=$1
    sed -e "s#SINE_FIT#$PWD/benches/sine_fit.ctl#" -e "s#SPIKE_A#$2#" -e "s#SPIKE_B#$3#" \
        -e "s#STOP#$4#" -e "s#FRAMES#$5#" tests/sine_fit/known.sp > "$work/$name.sp"
    ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1
    figures_of "$work/$name.log"
}

# Expected figures for frame errors a and b (LSB) at frames 5 and 12. The 32
# phases are coherent, so offset, sine and cosine are orthogonal, and the fit
# moves each coefficient by the projection of the errors. The residual at frame
# k is e_k - sum_j e_j (1 + 2 cos(w (t_k - t_j))) / 32.
expected() {
    awk -v a="$1" -v b="$2" -v name="$3" 'BEGIN {
        pi = atan2(0, -1); n = 32; lsb = 0.5 / 1024
        w = 2 * pi * 15 / (32 * 16e-6); d = 60e-9
        for (k = 0; k < n; k++) { e[k] = 0; phase[k] = w * (10e-6 + 16e-6 * k) - pi / 2 }
        e[5] = a; e[12] = b
        sine = 0.2 * cos(w * d); cosine = -0.2 * sin(w * d); offset = 0.26; worst = 0
        for (j = 0; j < n; j++) {
            offset += e[j] * lsb / n
            sine   += 2 * e[j] * lsb * sin(phase[j]) / n
            cosine += 2 * e[j] * lsb * cos(phase[j]) / n
        }
        for (k = 0; k < n; k++) {
            r = e[k]
            for (j = 0; j < n; j++) r -= e[j] * (1 + 2 * cos(phase[k] - phase[j])) / n
            if (r < 0) r = -r
            if (r > worst) worst = r
        }
        if (name == "sampling_error_lsb") print worst
        if (name == "sine_amplitude_v")   print sqrt(sine * sine + cosine * cosine)
        if (name == "sine_offset_v")      print offset
        if (name == "sampling_delay_ns")  print 1e9 * atan2(-cosine, sine) / w
    }'
}

# ---------------------------------------------------------------------------
# Known errors, the larger one first and positive, then second and negative
# ---------------------------------------------------------------------------
# The 200 ns read delay is 4 % of a frame, so a read before the edge takes the
# previous frame's value (about 180 LSB away), and a fit on read times in place
# of sample times moves the delay by 200 ns.
for pair in "3 -2" "2 -3"; do
    set -- $pair
    figures=$(measure "known_$1_$2" "$1" "$2" 540u 32)
    echo "frame errors $1 and $2 LSB"
    check sampling_error_lsb "$(expected "$1" "$2" sampling_error_lsb)" 0.002
    check sine_amplitude_v   "$(expected "$1" "$2" sine_amplitude_v)"   2e-6
    check sine_offset_v      "$(expected "$1" "$2" sine_offset_v)"      2e-6
    check sampling_delay_ns  "$(expected "$1" "$2" sampling_delay_ns)"  0.05
done

# ---------------------------------------------------------------------------
# A clean sine on 31 frames
# ---------------------------------------------------------------------------
# 31 frames are not coherent, so the normal equations are not diagonal, and
# only a correct solve fits the sine exactly.
figures=$(measure known_31 0 0 540u 31)
echo "clean sine, 31 frames"
check sampling_error_lsb 0     0.002
check sine_amplitude_v   0.2   2e-6
check sine_offset_v      0.26  2e-6
check sampling_delay_ns  60    0.05

# ---------------------------------------------------------------------------
# A run that ends before the last frames
# ---------------------------------------------------------------------------
figures=$(measure known_short 3 -2 400u 32)
check_absent "short run" sampling_error_lsb

echo "sine fit tests: $failures misses"
[ "$failures" -eq 0 ]
