#!/usr/bin/env bash
# ============================================================================
# test_trip.sh   tests of trip.sh on a behavioural slicer
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

# A sample and hold with a comparator stands in for the cells, so every answer
# is known. The input is sampled when clk reaches 0.42 V, 2.5 ps after its
# 50 % point on the bench's 25 ps edge. The DAC moves trimp - trimn by 6 mV a
# code and the comparator weighs it by 0.5, so a code is 3 mV. The offset is
# dvtn - dvtp. The output stage passes only above 0.49 V, so it closes before
# the input stage opens again on the falling edge. Gear integration keeps the
# hold capacitors from ringing on the ideal switches.
cp "$here/fixture_header.sp" "$work/header.sp"
cp "$here/fixture_cells.sp" "$work/cells.sp"

sed 's/^Bq    q vss V = v(hq)/Bq    q vss V = 0/' "$work/cells.sp" > "$work/stuck.sp"
# 8 mV a code puts code 16 133 mV below code 32, beyond the 100 mV that
# the search of codes 16 and 48 spans
sed 's/0\.003\*(v(code)/0.008*(v(code)/' "$work/cells.sp" > "$work/wide.sp"
# sampling at 0.69 V of clk, 12 ps after its 50 % point, beyond the 10 ps
# that the aperture search spans
sed 's/^\.model track sw vt=0.28/.model track sw vt=0.01/' "$work/cells.sp" > "$work/late.sp"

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
must_fail() {
    local what=$1
    shift
    if "$@" > "$work/out" 2>&1; then
        echo "FAIL $what: trip.sh accepted it"
        failures=$((failures + 1))
    else
        echo "ok   $what is refused"
    fi
}

# said TEXT LOG: the run stopped for the reason given
said() {
    local text=$1 log=$2
    if grep -q "^trip_error $text" "$log" 2> /dev/null; then
        echo "ok   the run says: $text"
    else
        echo "FAIL the run does not say: $text"
        failures=$((failures + 1))
    fi
}

# ----------------------------------------------------------------------------
# Known answers, offsets in both orders
# ----------------------------------------------------------------------------

bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 0.004 -0.001 "$work/a" > "$work/a.txt" 2>&1 \
    || { echo "FAIL trip.sh refused the fixture"; tail -n 5 "$work/a.txt"; exit 1; }
check offset_mv -5.0 0.2 "$work/a.txt"
check dac_step_mv 3.0 0.02 "$work/a.txt"
check aperture_ps 2.5 0.7 "$work/a.txt"

bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" -0.001 0.004 "$work/b" > "$work/b.txt" 2>&1
check offset_mv 5.0 0.2 "$work/b.txt"

# ----------------------------------------------------------------------------
# Trip points of listed codes alone
# ----------------------------------------------------------------------------

TRIP_CODES="48 16" bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 0.004 -0.001 "$work/f" > "$work/f.txt" 2>&1
check trip_code_16_mv -53.0 0.2 "$work/f.txt"
check trip_code_48_mv 43.0 0.2 "$work/f.txt"
if grep -Eq '^(offset_mv|aperture_ps) ' "$work/f.txt"; then
    echo "FAIL listed codes still ran the offset or aperture search"
    failures=$((failures + 1))
else
    echo "ok   listed codes skip the offset and aperture searches"
fi

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing netlist" bash "$here/trip.sh" "$work/header.sp" "$work/none.sp" 0 0 "$work/c"
must_fail "a garbled offset" bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 1x 0 "$work/d"
must_fail "a missing argument" bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 0 0
must_fail "a code beyond 63" env TRIP_CODES="16 64" bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 0 0 "$work/g"
must_fail "a garbled code" env TRIP_CODES="16 4x" bash "$here/trip.sh" "$work/header.sp" "$work/cells.sp" 0 0 "$work/h"
must_fail "a DAC step beyond the search span of codes 16 and 48" bash "$here/trip.sh" "$work/header.sp" "$work/wide.sp" 0 0 "$work/w"
said "no trip point within the search span at code 16" "$work/w/trip.log"
must_fail "an aperture beyond the search span" bash "$here/trip.sh" "$work/header.sp" "$work/late.sp" 0 0 "$work/l"
said "no aperture within 10 ps of the clock edge" "$work/l/trip.log"
must_fail "a slicer that never trips" bash "$here/trip.sh" "$work/header.sp" "$work/stuck.sp" 0 0 "$work/e"

echo "test_trip: $failures failures"
[ "$failures" -eq 0 ]
