# ============================================================================
# figures.sh  -  Figure reading and checks shared by the measurement tests
# ============================================================================
# Sourced by a test's run.sh, which sets figures (lines of "name value") before
# each check and reads failures at its end.
failures=0

# The "name = value" lines of an ngspice log, as "name value".
figures_of() {
    sed -n 's/^\([a-z_]*\) *= *\([-0-9.e+]*\)$/\1 \2/p' "$1"
}

# A figure within tolerance of its expected value.
check() {
    local name=$1 want=$2 tolerance=$3 got
    got=$(awk -v n="$name" '$1 == n {print $2}' <<< "$figures")
    if [ -z "$got" ]; then
        echo "MISS  $name: no value"; failures=$((failures + 1)); return
    fi
    if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN {exit !((g - w) ^ 2 <= t ^ 2)}'; then
        echo "ok    $name = $got"
    else
        echo "MISS  $name = $got, expected $want"; failures=$((failures + 1))
    fi
}

# No figure of any of the names given after the case's description.
check_absent() {
    local case=$1; shift
    if awk -v names="$*" 'BEGIN {split(names, list, " "); for (i in list) want[list[i]] = 1}
                          $1 in want {found = 1} END {exit !found}' <<< "$figures"; then
        echo "MISS  $case: a figure was still printed"; failures=$((failures + 1))
    else
        echo "ok    $case gives no figure"
    fi
}
