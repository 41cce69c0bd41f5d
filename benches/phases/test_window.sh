#!/usr/bin/env bash
# ============================================================================
# test_window.sh   tests of the window tool on known waveforms
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
tool=$work/window
g++ -std=c++17 -O2 -Wall -Wextra -o "$tool" "$here/window.cpp" || exit 1

failures=0
check() {
    local name=$1 expected=$2 file=$3 got
    got=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3}' "$file")
    if [ -z "$got" ] || ! awk -v a="$got" -v b="$expected" 'BEGIN {exit !(a - b < 0.5 && b - a < 0.5)}'; then
        echo "FAIL $name: expected $expected, got '${got}'"
        failures=$((failures + 1))
    else
        echo "ok   $name = $got"
    fi
}
must_fail() {
    local what=$1
    shift
    if "$@" > "$work/out" 2>&1; then
        echo "FAIL $what: the tool accepted it"
        failures=$((failures + 1))
    else
        echo "ok   $what is refused"
    fi
}

# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------

# Clock k rises at 50k + 200m ps, bit n = 4m + k is sampled there, and d[k]
# moves to that bit a fixed delay after its own clock edge. The delays
# 40, 30, 70 and 20 ps give these setup and hold times at the capture edges:
#   d0 on ck0 fall  60 / 140     d1 on ck0 rise  120 / 80
#   d2 on ck0 rise  30 / 170     d3 on ck0 fall  130 / 70
waves() {
    awk -v vdd=0.7 -v stop=2400 '
    function ramp(t, edge) { x = (t - edge)/4 + 0.5; return x < 0 ? 0 : (x > 1 ? 1 : x) }
    function clock(t, k,   p) { p = t - 50*k + 100; p = p - 200*int(p/200); if (p < 0) p += 200; p -= 100
        if (p >= 50) return (1 - ramp(p, 100)) * vdd
        if (p >= -50) return ramp(p, 0) * vdd
        return (1 - ramp(p, -100)) * vdd }
    function bit(n) { return (int(n/4) + (n % 4 == 1) + (n % 4 == 3) * int(n/8)) % 2 }
    function data(t, k, delay,   m, v0, v1, edge) {
        m = int((t - 50*k - delay)/200 + 100.5) - 100
        v0 = (m < 1) ? 0 : bit(4*(m - 1) + k); v1 = (m < 0) ? 0 : bit(4*m + k)
        edge = 50*k + 200*m + delay
        return (v0 + (v1 - v0)*ramp(t, edge)) * vdd }
    BEGIN {
        print "time v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3)"
        for (t = 0; t <= stop; t += 1)
            printf "%.6e %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f\n", t*1e-12,
                clock(t,0), clock(t,1), clock(t,2), clock(t,3),
                data(t,0,40), data(t,1,30), data(t,2,70), data(t,3,20)
        for (n = 0; n < 60; n++) printf "%d", bit(n) > "/dev/stderr"
    }'
}
waves > "$work/waves.txt" 2> "$work/bits.txt"
echo >> "$work/bits.txt"

args=(--vdd 0.7 --t0 -10e-12 --ui 50e-12 --skip 250e-12)
"$tool" measure --waves "$work/waves.txt" --bits "$work/bits.txt" "${args[@]}" > "$work/good.txt" \
    || { echo "FAIL the tool refused the known waveforms"; cat "$work/good.txt"; exit 1; }
check setup_d0_ps 60 "$work/good.txt"
check hold_d0_ps 140 "$work/good.txt"
check window_d0_ps 60 "$work/good.txt"
check setup_d1_ps 120 "$work/good.txt"
check hold_d1_ps 80 "$work/good.txt"
check window_d1_ps 80 "$work/good.txt"
check window_d2_ps 30 "$work/good.txt"
check window_d3_ps 70 "$work/good.txt"
check window_min_ps 30 "$work/good.txt"
check wrong_decisions 0 "$work/good.txt"

# one wrong bit in the expected list is one wrong decision
awk '{ printf "%s%d%s\n", substr($0, 1, 21), 1 - substr($0, 22, 1), substr($0, 23) }' \
    "$work/bits.txt" > "$work/bits_flipped.txt"
"$tool" measure --waves "$work/waves.txt" --bits "$work/bits_flipped.txt" "${args[@]}" > "$work/flip.txt"
check wrong_decisions 1 "$work/flip.txt"

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

"$tool" stimulus --bits 254 --t0 0 --ui 1 --rise 0.1 --h0 0.045 --h1 0.02 --cm 0.5 --out "$work/st"
sequence=$(cat "$work/st_bits.txt")
[ "${sequence:0:127}" = "${sequence:127:127}" ] && echo "ok   PRBS-7 repeats after 127 bits" \
    || { echo "FAIL PRBS-7 period"; failures=$((failures + 1)); }
ones=$(printf '%s' "${sequence:0:127}" | tr -cd 1 | wc -c)
[ "$ones" -eq 64 ] && echo "ok   64 ones in 127 bits" || { echo "FAIL $ones ones"; failures=$((failures + 1)); }
[[ "$sequence" == *10100* ]] && echo "ok   holds 1,0,1,0,0" || { echo "FAIL no 1,0,1,0,0"; failures=$((failures + 1)); }
# bit 6 is 1 after bit 5 is 0: +45 mV - 20 mV, split over the two sides
level=$(awk 'NR == 15 {print $2}' "$work/st_p.pwl")
awk -v v="$level" 'BEGIN {exit !(v > 0.51249 && v < 0.51251)}' && echo "ok   level h0 - h1" \
    || { echo "FAIL level after 0,1 is $level, expected 0.5125"; failures=$((failures + 1)); }

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing file" "$tool" measure --waves "$work/none.txt" --bits "$work/bits.txt" "${args[@]}"
sed '5s/.*/1e-12 0.1 abc 0 0 0 0 0 0/' "$work/waves.txt" > "$work/garbled.txt"
must_fail "a garbled row" "$tool" measure --waves "$work/garbled.txt" --bits "$work/bits.txt" "${args[@]}"
sed '1s/time/t/' "$work/waves.txt" > "$work/noheader.txt"
must_fail "a missing header" "$tool" measure --waves "$work/noheader.txt" --bits "$work/bits.txt" "${args[@]}"
cut -d' ' -f1-8 "$work/waves.txt" > "$work/nod3.txt"
must_fail "a missing d3" "$tool" measure --waves "$work/nod3.txt" --bits "$work/bits.txt" "${args[@]}"
awk 'NR == 1 {print; next} {$6 = 0; print}' "$work/waves.txt" > "$work/stuck.txt"
must_fail "a stuck d0" "$tool" measure --waves "$work/stuck.txt" --bits "$work/bits.txt" "${args[@]}"
echo 0120 > "$work/badbits.txt"
must_fail "a bad bit list" "$tool" measure --waves "$work/waves.txt" --bits "$work/badbits.txt" "${args[@]}"
must_fail "a missing option" "$tool" measure --waves "$work/waves.txt" --bits "$work/bits.txt" --vdd 0.7

echo "test_window: $failures failures"
[ "$failures" -eq 0 ]
