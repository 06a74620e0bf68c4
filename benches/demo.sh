#!/usr/bin/env bash
# ============================================================================
# demo.sh  -  Four conversions at typ, printed as they finish
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/demo"
progress="$out/spec/demo/typ/demo.txt"
rm -rf "$out"
cd "$root"

echo "demo: four 10-bit conversions of the whole converter at typ, a few minutes"
signoff sim benches/demo.toml demo --corner typ --samples 0 -j 1 --out "$out" > "$out.log" 2>&1 &
run=$!

# The run folder appears once the extraction of the core is done.
while kill -0 "$run" 2> /dev/null && [ ! -f "$progress" ]; do
    sleep 2
done
if [ -f "$progress" ]; then
    tail -n +1 --pid="$run" -f "$progress"
fi

if ! wait "$run"; then
    cat "$out.log"
    echo "demo: the run failed or a code was more than 8 LSB from its ideal"
    exit 1
fi
grep -E "^demo typ" "$out.log"
echo "demo: converted"
