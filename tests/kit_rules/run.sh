#!/usr/bin/env bash
# ============================================================================
# run.sh  -  Tests of the kit-rule script
# ============================================================================
set -u
cd "$(dirname "$0")/../.."
python=${PYTHON_EXE:-python3}
script=layout/kit_rules.py
work=build/tests/kit_rules
mkdir -p "$work"
failures=0
checks=0

miss() {
    echo "MISS  $1: $2"
    failures=$((failures + 1))
}

# ---------------------------------------------------------------------------
# Cases with a known answer
# ---------------------------------------------------------------------------
for case in tests/cases/kit_rules/*.txt; do
    name=$(basename "$case" .txt)
    checks=$((checks + 1))
    if ! "$python" tests/kit_rules/make_case.py "$case" "$work/$name.gds"; then
        miss "$name" "the case does not build"
        continue
    fi
    "$python" "$script" "$work/$name.gds" > "$work/$name.log" 2>&1
    status=$?
    expected=$(sed -n 's/^expect //p' "$case")
    failed=$(grep -c '^  FAIL  ' "$work/$name.log")
    case $expected in
        clean)
            [ $status -eq 0 ] || miss "$name" "expected clean, exit $status: $(grep FAIL "$work/$name.log" | head -1)" ;;
        violation\ *)
            rule=${expected#violation }
            if [ $status -ne 1 ]; then
                miss "$name" "expected a violation of $rule, exit $status"
            elif [ "$failed" -ne 1 ] || ! grep -q "^  FAIL  $rule" "$work/$name.log"; then
                miss "$name" "expected only $rule to fail: $(grep FAIL "$work/$name.log" | head -2 | tr '\n' ' ')"
            fi ;;
        *)
            miss "$name" "no expectation in the case" ;;
    esac
done

# ---------------------------------------------------------------------------
# Inputs that must not read as a pass
# ---------------------------------------------------------------------------
checks=$((checks + 1))
"$python" "$script" "$work/absent.gds" > "$work/absent.log" 2>&1
[ $? -eq 2 ] || miss absent "a missing GDS did not end with exit 2"

# a GDS with records overwritten in its header, and one cut short
checks=$((checks + 2))
if [ -f "$work/metal1_narrow.gds" ]; then
    cp "$work/metal1_narrow.gds" "$work/garbled.gds"
    printf 'garbled stream record garbled stream record garbled' |
        dd of="$work/garbled.gds" bs=1 seek=48 conv=notrunc 2> /dev/null
    "$python" "$script" "$work/garbled.gds" > "$work/garbled.log" 2>&1
    [ $? -eq 2 ] || miss garbled "a garbled GDS did not end with exit 2"
    size=$(stat -c %s "$work/metal1_narrow.gds")
    head -c $((size * 6 / 10)) "$work/metal1_narrow.gds" > "$work/truncated.gds"
    "$python" "$script" "$work/truncated.gds" > "$work/truncated.log" 2>&1
    [ $? -eq 2 ] || miss truncated "a cut-off GDS did not end with exit 2"
else
    miss garbled "no GDS to garble"
    miss truncated "no GDS to cut"
fi

echo "kit_rules tests: $((checks - failures)) of $checks as expected"
[ $failures -eq 0 ]
