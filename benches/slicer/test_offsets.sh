#!/usr/bin/env bash
# ============================================================================
# test_offsets.sh   tests of offsets.sh on a behavioural slicer
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
sed 's/^Bq    q vss V = v(hq)/Bq    q vss V = 0/' "$here/fixture_cells.sp" > "$work/stuck.sp"

failures=0
fail() {
    echo "FAIL $1"
    failures=$((failures + 1))
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# The fixture's offset is dvtn - dvtp and its step exactly 3 mV. The search
# lands on the largest code whose threshold is below zero, and the
# calibration keeps that code or the one above, whichever threshold lies
# nearer zero. The seeds hold slicers of both kinds.
SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$here/fixture_cells.sp \
    SIGNOFF_DIR=$work/good OFFSET_SEEDS=6 OFFSET_JOBS=3 bash "$here/offsets.sh" > "$work/good.txt" 2>&1 \
    || { echo "FAIL offsets.sh refused the fixture"; tail -n 5 "$work/good.txt"; exit 1; }

paste -d' ' - - < "$work/good/mismatch.txt" | paste -d' ' - "$work/good/slicers.txt" |
awk '{
    expected = 1e3 * ($2 - $1)
    code = 32 + int((-expected + 96) / 3) - 32
    while (expected + (code + 1 - 32) * 3 < 0) code++
    while (expected + (code - 32) * 3 >= 0) code--
    searched = code
    below = expected + (code - 32) * 3
    above = below + 3
    if (code < 63 && (above < 0 ? -above : above) < -below) code++
    residual = expected + (code - 32) * 3
    bad = 0
    if ($8 - expected > 0.8 || expected - $8 > 0.8) bad = 1
    if ($6 != code) bad = 1
    if ($10 - residual > 0.2 || residual - $10 > 0.2) bad = 1
    printf "%s slicer %d: offset %.2f (%.2f), code %d (%d, search %d), residual %.2f (%.2f)\n",
        bad ? "FAIL" : "ok  ", $4, $8, expected, $6, code, searched, $10, residual
}' > "$work/compare.txt"
cat "$work/compare.txt"
[ "$(grep -c '^ok' "$work/compare.txt")" -eq 6 ] || fail "known offsets, codes and residuals"
moved=$(awk '$10 == "search" && $8 + 0 != $11 + 0 { n++ } END { print n + 0 }' "$work/compare.txt")
(( moved >= 1 && moved <= 5 )) && echo "ok   $moved of 6 slicers kept the code above the search's" \
    || fail "$moved of 6 slicers kept the code above the search's, both kinds wanted"

worst=$(awk '{v = $8 < 0 ? -$8 : $8; if (v > w) w = v} END {printf "%.3f", w}' "$work/good/slicers.txt")
got=$(awk '$1 == "residual_mv" {print $3}' "$work/good.txt")
[ "$got" = "$worst" ] && echo "ok   residual_mv is the largest magnitude" || fail "residual_mv $got, expected $worst"
got=$(awk '$1 == "samples" {print $3}' "$work/good.txt")
[ "$got" = 6 ] && echo "ok   samples = 6" || fail "samples $got"

# The offsets alone, as the lane bench takes them for the threshold reach:
# the same seeds give the same offsets before trim, and no code.
SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$here/fixture_cells.sp \
    SIGNOFF_DIR=$work/before OFFSET_SEEDS=6 OFFSET_JOBS=2 OFFSET_STAGE=before bash "$here/offsets.sh" \
    > "$work/before.txt" 2>&1 || fail "the offsets alone were refused"
paste -d' ' - - < "$work/before/mismatch.txt" | paste -d' ' - "$work/before/slicers.txt" |
awk 'NF == 6 { e = 1e3 * ($2 - $1); d = $6 - e; if (d > 0.8 || d < -0.8) bad++; n++ }
     END { exit !(n == 6 && bad == 0) }' \
    && echo "ok   offsets alone within 0.8 mV of the fixture's six" || fail "offsets alone: $(cat "$work/before/slicers.txt")"
worst=$(awk '{v = $4 < 0 ? -$4 : $4; if (v > w) w = v} END {printf "%.3f", w}' "$work/before/slicers.txt")
got=$(awk '$1 == "offset_mv" {print $3}' "$work/before.txt")
[ "$got" = "$worst" ] && [ -n "$got" ] && echo "ok   offset_mv alone is the largest magnitude" \
    || fail "offset_mv alone $got, expected $worst"
grep -q '^residual_mv' "$work/before.txt" && fail "the offsets alone printed a residual" \
    || echo "ok   the offsets alone print no residual"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

if SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$here/fixture_cells.sp SIGNOFF_DIR=$work/stage \
    OFFSET_SEEDS=2 OFFSET_STAGE=after bash "$here/offsets.sh" > /dev/null 2>&1; then
    fail "an unknown stage was accepted"
else
    echo "ok   an unknown stage is refused"
fi

if SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$work/stuck.sp SIGNOFF_DIR=$work/stuck \
    OFFSET_SEEDS=2 bash "$here/offsets.sh" > /dev/null 2>&1; then
    fail "a slicer that never trips was accepted"
else
    echo "ok   a slicer that never trips is refused"
fi
if SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$work/none.sp SIGNOFF_DIR=$work/none \
    OFFSET_SEEDS=2 bash "$here/offsets.sh" > /dev/null 2>&1; then
    fail "a missing netlist was accepted"
else
    echo "ok   a missing netlist is refused"
fi
if env -u SIGNOFF_DIR SIGNOFF_HEADER=$here/fixture_header.sp SIGNOFF_NETLIST=$here/fixture_cells.sp \
    bash "$here/offsets.sh" > /dev/null 2>&1; then
    fail "a missing run folder was accepted"
else
    echo "ok   a missing run folder is refused"
fi

echo "test_offsets: $failures failures"
[ "$failures" -eq 0 ]
