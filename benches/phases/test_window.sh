#!/usr/bin/env bash
# ============================================================================
# test_window.sh   checks of the window bench script and its tool calls
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
miyori=$root/build/bin/miyori
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
[ -x "$miyori" ] || { echo "FAIL $miyori is missing, run make model"; exit 1; }

failures=0
pass() { echo "ok   $1"; }
fail() { echo "FAIL $1"; failures=$((failures + 1)); }

# refused STATUS WHAT COMMAND...: the command must exit with STATUS and say why on stderr
refused() {
    local want=$1 what=$2 status
    shift 2
    "$@" > "$work/out" 2> "$work/err"
    status=$?
    if [ "$status" -eq "$want" ] && [ -s "$work/err" ]; then
        pass "$what is refused"
    else
        fail "$what: exit $status, expected $want with a message"
    fi
}

# ----------------------------------------------------------------------------
# Arguments of phases.sh, checked before any simulation
# ----------------------------------------------------------------------------

touch "$work/header.sp" "$work/cells.sp"
phases=(env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR bash "$here/phases.sh")
refused 2 "one argument" "${phases[@]}" "$work/header.sp"
refused 2 "a fourth argument" "${phases[@]}" "$work/header.sp" "$work/cells.sp" "$work/run" extra
grep -q '^usage: phases.sh \[HEADER NETLIST RUNDIR\]$' "$work/err" && pass "usage line" || fail "usage line: $(cat "$work/err")"
refused 1 "no arguments outside signoff" "${phases[@]}"
refused 1 "a missing header" "${phases[@]}" "$work/none.sp" "$work/cells.sp" "$work/run"
refused 1 "a missing netlist" "${phases[@]}" "$work/header.sp" "$work/none.sp" "$work/run"
[ ! -e "$work/run" ] && pass "no run folder before the inputs are read" || fail "run folder made for bad inputs"

# ----------------------------------------------------------------------------
# Tool calls of phases.sh, with its own options and figures
# ----------------------------------------------------------------------------

"$miyori" stimulus --bits 140 --t0 9.0e-11 --ui 50e-12 --rise 15e-12 --h0 0.0512 --h1 0.0462 --cm 0.5067 \
    --out "$work/input" > "$work/stimulus.txt" 2>&1
if [ -s "$work/input_p.pwl" ] && [ -s "$work/input_n.pwl" ] && [ "$(tr -d '\n' < "$work/input_bits.txt" | wc -c)" -eq 140 ]; then
    pass "stimulus writes both sides and 140 bits"
else
    fail "stimulus: $(cat "$work/stimulus.txt")"
fi

# d[k] a copy of ck0 delayed, so every phase changes once a period
awk 'BEGIN {
    print "time v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3)"
    for (t = 0; t <= 3000; t++) {
        line = sprintf("%.6e", t * 1e-12)
        for (k = 0; k < 4; k++) line = line sprintf(" %.3f", ((t - 50 * k) % 200 + 200) % 200 < 100 ? 0.7 : 0)
        for (k = 0; k < 4; k++) line = line sprintf(" %.3f", ((t - 50 * k - 30) % 200 + 200) % 200 < 100 ? 0.7 : 0)
        print line
    }
}' > "$work/waves.txt"
"$miyori" measure --waves "$work/waves.txt" --bits "$work/input_bits.txt" --vdd 0.7 --t0 9.0e-11 --ui 50e-12 \
    --skip 6.9e-10 > "$work/window.txt" 2>&1
for name in setup_d0_ps hold_d0_ps window_d0_ps window_d3_ps window_min_ps captures wrong_decisions; do
    if awk -v n="$name" '$1 == n && $2 == "=" && $3 ~ /^[0-9.]+$/ {found = 1} END {exit !found}' "$work/window.txt"; then
        pass "measure prints $name"
    else
        fail "measure lacks $name: $(head -n 3 "$work/window.txt")"
    fi
done

echo "test_window: $failures failures"
[ "$failures" -eq 0 ]
