#!/usr/bin/env bash
# ============================================================================
# test_dac.sh   tests of dac.sh on a behavioural slicer
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# The fixture DAC moves trimp - trimn by 6 mV a code and the slicer weighs it
# by 0.5, so every step is 3 mV. In the second copy bit 4 weighs 8 codes, so
# 15 to 16 and 47 to 48 step by -7 codes and 31 to 32 by +9 codes.
cells=$here/fixture_cells.sp
sed 's/16\*(v(b4) > 0.35)/8*(v(b4) > 0.35)/' "$cells" > "$work/bit4.sp"
sed 's/^Bq    q vss V = v(hq)/Bq    q vss V = 0/' "$cells" > "$work/stuck.sp"
grep -q '8\*(v(b4)' "$work/bit4.sp" || { echo "FAIL the bit 4 fixture was not made"; exit 1; }

failures=0
check() {
    local name=$1 expected=$2 tolerance=$3 file=$4 got
    got=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3}' "$file")
    if [ -z "$got" ] || ! awk -v a="$got" -v b="$expected" -v t="$tolerance" \
        'BEGIN {exit !(a - b <= t && b - a <= t)}'; then
        echo "FAIL $name: expected $expected +- $tolerance, got '${got}'"
        failures=$((failures + 1))
    else
        echo "ok   $name = $got"
    fi
}
check_line() {
    local line=$1 file=$2
    if grep -qx "$line" "$file"; then
        echo "ok   $line"
    else
        echo "FAIL no line '$line'"
        failures=$((failures + 1))
    fi
}
bench() {
    local netlist=$1 dir=$2
    SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir DAC_JOBS=${3:-2} \
        bash "$here/dac.sh"
}
must_fail() {
    local what=$1
    shift
    if "$@" > "$work/out" 2>&1; then
        echo "FAIL $what: dac.sh accepted it"
        failures=$((failures + 1))
    else
        echo "ok   $what is refused"
    fi
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

bench "$cells" "$work/even" > "$work/even.txt" 2>&1 \
    || { echo "FAIL dac.sh refused the fixture"; tail -n 5 "$work/even.txt"; exit 1; }
check code_step_min_mv 3.0 0.02 "$work/even.txt"
check code_step_max_mv 3.0 0.02 "$work/even.txt"
check trim_step_min_mv 6.0 0.001 "$work/even.txt"
check slicer_dn3_trip_gain_48_63 0.5 0.005 "$work/even.txt"

bench "$work/bit4.sp" "$work/bit4" > "$work/bit4.txt" 2>&1
check code_step_min_mv -21.0 0.1 "$work/bit4.txt"
check code_step_max_mv 27.0 0.1 "$work/bit4.txt"
check_line "code_step_min_codes 15 16" "$work/bit4.txt"
check_line "code_step_max_codes 31 32" "$work/bit4.txt"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing netlist" bench "$work/none.sp" "$work/none"
must_fail "a slicer that never trips" bench "$work/stuck.sp" "$work/stuck"
must_fail "a job count of zero" bench "$cells" "$work/zero" 0

echo "test_dac: $failures failures"
[ "$failures" -eq 0 ]
