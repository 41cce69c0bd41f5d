#!/usr/bin/env bash
# ============================================================================
# test_kickback.sh   tests of kickback.sh on behavioural lane cells
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

# fixture_kickback.sp puts a kick on slp/sln whose size follows the input
# sign. It is a tenth of the full size from 110 ps on, with a spike of 1.5
# times in the second period, which the bench leaves out, and a trapezoid
# flat at the full size from 730 to 745 ps and back to a tenth at 789 ps. The
# next sample after it is ck1's, one aperture after its 50 % point. The
# fixture's clock load puts that point at 763.125 ps, 13.125 ps into the ramp,
# and a falling one 1.25 ps earlier. At the large level the kick is halved.
# The second fixture swaps the sizes between the signs and doubles the kick
# at the large level, so the worst comes from the other run and level.
header=$here/fixture_header.sp
cells=$here/fixture_kickback.sp
sed 's/^\.param kick_plus_mv=.*/.param kick_plus_mv=-1.2 kick_minus_mv=3.0 cm_plus_mv=0.7 cm_minus_mv=-2.0 large_factor=2.0/' \
    "$cells" > "$work/swapped.sp"
sed 's/0\.25\*(v(inp) - v(inn))/0/' "$cells" > "$work/deaf.sp"
sed 's/^Bp    sp vss V = .*/Bp    sp vss V = 0.5 + (/' "$cells" > "$work/garbled.sp"
# A large-level kick of -42 mV at the plus run's samples leaves -2 mV, which
# five of the eight slicers call one with the lane's mismatch.
sed 's/large_factor=0\.5/large_factor=140/' "$cells" > "$work/split.sp"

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
        echo "FAIL $what: kickback.sh accepted it"
        failures=$((failures + 1))
    else
        echo "ok   $what is refused"
    fi
}

# value of the falling slope at the next sample, for a kick of size mV
next_sample() {
    local size=$1 file=$2
    awk -v s="$size" -v a="$(awk '$1 == "aperture_ps" {print $3}' "$file")" \
        'BEGIN {printf "%.4f", s * (0.1 + 0.9 * (789 - 763.125 - a) / 44)}'
}

# ----------------------------------------------------------------------------
# Known answers, the worse sign and level first one way and then the other
# ----------------------------------------------------------------------------

bash "$here/kickback.sh" "$header" "$cells" "$work/a" > "$work/a.txt" 2>&1 \
    || { echo "FAIL kickback.sh refused the fixture"; tail -n 5 "$work/a.txt"; exit 1; }
check common_mode_v 0.5 0.001 "$work/a.txt"
check aperture_ps 2.5 0.7 "$work/a.txt"
check small_plus_input_mv 2.0 0.01 "$work/a.txt"
check small_minus_input_mv -2.0 0.01 "$work/a.txt"
check large_plus_input_mv 40.0 0.05 "$work/a.txt"
check large_minus_input_mv -40.0 0.05 "$work/a.txt"
check small_plus_kick_mv -3.0 0.02 "$work/a.txt"
check small_minus_kick_mv 1.2 0.02 "$work/a.txt"
check large_plus_kick_mv -1.5 0.02 "$work/a.txt"
check large_minus_kick_mv 0.6 0.02 "$work/a.txt"
check small_plus_cm_mv 2.0 0.02 "$work/a.txt"
check small_minus_cm_mv -0.7 0.02 "$work/a.txt"
check large_plus_cm_mv 1.0 0.02 "$work/a.txt"
check large_minus_cm_mv -0.35 0.02 "$work/a.txt"
check small_plus_next_sample_mv "$(next_sample -3.0 "$work/a.txt")" 0.02 "$work/a.txt"
check small_minus_next_sample_mv "$(next_sample 1.2 "$work/a.txt")" 0.02 "$work/a.txt"
check large_plus_next_sample_mv "$(next_sample -1.5 "$work/a.txt")" 0.02 "$work/a.txt"
check large_minus_next_sample_mv "$(next_sample 0.6 "$work/a.txt")" 0.02 "$work/a.txt"
check small_plus_slicer_ones 6 0 "$work/a.txt"
check small_minus_slicer_ones 5 0 "$work/a.txt"
check large_plus_slicer_ones 8 0 "$work/a.txt"
check large_minus_slicer_ones 0 0 "$work/a.txt"
check small_kickback_mv 3.0 0.02 "$work/a.txt"
check large_kickback_mv 1.5 0.02 "$work/a.txt"
check kickback_mv 3.0 0.02 "$work/a.txt"
check kickback_next_sample_mv "$(next_sample 3.0 "$work/a.txt")" 0.02 "$work/a.txt"
check kickback_cm_mv 2.0 0.02 "$work/a.txt"

bash "$here/kickback.sh" "$header" "$work/swapped.sp" "$work/b" > "$work/b.txt" 2>&1
check small_plus_kick_mv -1.2 0.02 "$work/b.txt"
check small_minus_kick_mv 3.0 0.02 "$work/b.txt"
check large_plus_kick_mv -2.4 0.02 "$work/b.txt"
check large_minus_kick_mv 6.0 0.02 "$work/b.txt"
check small_plus_cm_mv 0.7 0.02 "$work/b.txt"
check small_minus_cm_mv -2.0 0.02 "$work/b.txt"
check large_plus_cm_mv 1.4 0.02 "$work/b.txt"
check large_minus_cm_mv -4.0 0.02 "$work/b.txt"
check kickback_mv 6.0 0.02 "$work/b.txt"
check kickback_next_sample_mv "$(next_sample 6.0 "$work/b.txt")" 0.02 "$work/b.txt"
check kickback_cm_mv 4.0 0.02 "$work/b.txt"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing netlist" bash "$here/kickback.sh" "$header" "$work/none.sp" "$work/c"
must_fail "a missing argument" bash "$here/kickback.sh" "$header" "$cells"
must_fail "a missing run folder" env -u SIGNOFF_DIR SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$cells" \
    bash "$here/kickback.sh"
must_fail "a garbled netlist" bash "$here/kickback.sh" "$header" "$work/garbled.sp" "$work/d"
must_fail "a front end that passes nothing" bash "$here/kickback.sh" "$header" "$work/deaf.sp" "$work/e"
must_fail "a large level whose slicers disagree" bash "$here/kickback.sh" "$header" "$work/split.sp" "$work/f"
if grep -q "5 of 8 slicers decide one" "$work/out"; then
    echo "ok   the disagreement is what is refused"
else
    echo "FAIL the large level was refused for another reason:"
    tail -n 3 "$work/out"
    failures=$((failures + 1))
fi

echo "test_kickback: $failures failures"
[ "$failures" -eq 0 ]
