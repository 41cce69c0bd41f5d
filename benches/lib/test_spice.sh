#!/usr/bin/env bash
# ============================================================================
# test_spice.sh   tests of the deck helpers and runs in spice.sh
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/spice.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# A stand-in ngspice, so every answer is known: a deck with the word BROKEN
# reports an error, a deck with a 2.5 ps cap or the word STUCK stops on a
# time step too small with exit code 0, as ASAP7's decks do, and any other
# deck runs.
mkdir -p "$work/bin"
cat > "$work/bin/ngspice" << 'FAKE'
#!/usr/bin/env bash
deck=${@: -1}
if grep -q BROKEN "$deck"; then
    echo "Error: unknown device"
    exit 1
fi
if grep -q ' 0 2\.5p uic$' "$deck" || grep -q STUCK "$deck"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 1.7075e-08, timestep = 2.5e-24"
    exit 0
fi
nodes=$(sed -n 's/^print all > //p' "$deck")
if [ -n "$nodes" ] && grep -q '^Xbias ' "$deck"; then
    printf 'vbn = 3.77e-01\nslp = 5.10e-01\nsln = 5.20e-01\n' > "$nodes"
fi
echo "ran $(grep '^tran' "$deck")"
FAKE
chmod +x "$work/bin/ngspice"
PATH=$work/bin:$PATH

failures=0
result() {
    local what=$1 good=$2
    if [ "$good" = 1 ]; then
        echo "ok   $what"
    else
        echo "FAIL $what"
        failures=$((failures + 1))
    fi
}
deck() {
    local name=$1 tran=$2 extra=${3:-}
    mkdir -p "$work/$name"
    printf '* test deck %s\n%s\n.control\n%s\n.endc\n.end\n' "$name" "$extra" "$tran" > "$work/$name/deck.sp"
}

# ----------------------------------------------------------------------------
# A deck that stops at the cap runs again at its print step
# ----------------------------------------------------------------------------

deck stops "tran 1p 21100p 0 2.5p uic"
run_ngspice_or_finer "$work/stops/deck.sp" "$work/stops/deck.log" 2.5 2> "$work/stops/err"
result "a deck that stops at the cap ends well" "$([ $? -eq 0 ] && echo 1)"
result "its tran line loses the cap" "$(grep -qx 'tran 1p 21100p uic' "$work/stops/deck.sp" && echo 1)"
result "its second run is logged" "$(grep -qx 'ran tran 1p 21100p uic' "$work/stops/deck.log" && echo 1)"
result "its stopped run is kept" "$(grep -q 'Timestep too small' "$work/stops/deck.log.stopped" && echo 1)"
result "its rerun is marked" "$([ -s "$work/stops/deck.rerun" ] && echo 1)"
result "its rerun is said" "$(grep -q 'runs again' "$work/stops/err" && echo 1)"

# ----------------------------------------------------------------------------
# A deck that runs is left as it is
# ----------------------------------------------------------------------------

deck runs "tran 1p 4000p 0 2.5p uic" "* ran before"
sed -i 's/0 2.5p uic/0 2p uic/' "$work/runs/deck.sp"
run_ngspice_or_finer "$work/runs/deck.sp" "$work/runs/deck.log" 2
result "a deck that runs ends well" "$([ $? -eq 0 ] && echo 1)"
result "its tran line keeps the cap" "$(grep -qx 'tran 1p 4000p 0 2p uic' "$work/runs/deck.sp" && echo 1)"
result "it is not marked as a rerun" "$([ ! -e "$work/runs/deck.rerun" ] && echo 1)"

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

deck broken "tran 1p 4000p 0 2.5p uic" "* BROKEN"
run_ngspice_or_finer "$work/broken/deck.sp" "$work/broken/deck.log" 2.5 2> /dev/null
result "an error fails without a rerun" "$([ $? -ne 0 ] && [ ! -e "$work/broken/deck.rerun" ] && echo 1)"

deck stuck "tran 1p 4000p 0 2.5p uic" "* STUCK"
run_ngspice_or_finer "$work/stuck/deck.sp" "$work/stuck/deck.log" 2.5 2> /dev/null
result "a deck that stops at the print step too fails" "$([ $? -ne 0 ] && echo 1)"

deck other "tran 1p 4000p 0 2.5p uic"
run_ngspice_or_finer "$work/other/deck.sp" "$work/other/deck.log" 2 2> "$work/other/err"
result "a stop with no tran line at the given cap fails" \
    "$([ $? -ne 0 ] && [ ! -e "$work/other/deck.rerun" ] && grep -q 'no tran line' "$work/other/err" && echo 1)"

deck looks "tran 1p 4000p 0 2x5p uic" "* STUCK"
run_ngspice_or_finer "$work/looks/deck.sp" "$work/looks/deck.log" 2.5 2> /dev/null
result "a cap is read as a number, not a pattern" "$([ $? -ne 0 ] && grep -qx 'tran 1p 4000p 0 2x5p uic' "$work/looks/deck.sp" && echo 1)"

# ----------------------------------------------------------------------------
# CPU time of finished children
# ----------------------------------------------------------------------------

# A child that counts for about a CPU second, against the shell's own count
children_cpu test "$work/before.txt"
before=$cpu_seconds
awk 'BEGIN {for (i = 0; i < 3e7; i++) s += i}'
children_cpu test "$work/after.txt"
result "a busy child's CPU time is counted" "$(awk -v a="$before" -v b="$cpu_seconds" 'BEGIN {if (b - a > 0.2) print 1}')"
cpu_seconds=none
( children_cpu test "$work/none/times.txt" ) 2> /dev/null
result "an unwritable times file fails" "$([ $? -ne 0 ] && echo 1)"

# ----------------------------------------------------------------------------
# Front end operating point
# ----------------------------------------------------------------------------

cat > "$work/lane.sp" << 'LANE'
Xbias   ibias vbn vcm vdd vss                bias_gen
Xterm   inp inn tp tn vcm cal_short gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 vdd vss  rx_term
Xctle1  tp tn c1p c1n vbn vdd vss            ctle_stage
Xctle2  c1p c1n slp sln vbn vdd vss          ctle_stage
Xup0    slp sln clk0 vdd vss                 slicer
LANE
front_end_deck "title" h.spice n.spice "$work/lane.sp" "Xtx txp txn tx_source" "Xch txp txn inp inn channel" \
    > "$work/fe.sp"
result "the deck holds the four front-end instances on the bench supply" \
    "$([ "$(grep -c '^X\(bias\|term\|ctle1\|ctle2\) .* vdd_lane 0 ' "$work/fe.sp")" -eq 4 ] && echo 1)"
result "the deck leaves the slicers out" "$(! grep -q '^Xup0' "$work/fe.sp" && echo 1)"
result "the caller's lines follow the includes in order" \
    "$(sed -n 4,5p "$work/fe.sp" | tr '\n' '|' | grep -qx 'Xtx txp txn tx_source|Xch txp txn inp inn channel|' && echo 1)"
result "the reference is 50 uA into ibias" "$(grep -qx 'Iref vddb ibias 50e-6' "$work/fe.sp" && echo 1)"

front_end_op "$work/op" h.spice n.spice "$work/lane.sp"
result "an operating point with the bias ends well" "$([ $? -eq 0 ] && echo 1)"
result "its slicer common mode is read" "$([ "$(slicer_common_mode "$work/op/nodes.txt")" = 0.5150 ] && echo 1)"
grep -v '^Xbias' "$work/lane.sp" > "$work/nobias.sp"
front_end_op "$work/op_nobias" h.spice n.spice "$work/nobias.sp" 2> /dev/null
result "an operating point without vbn fails" "$([ $? -ne 0 ] && echo 1)"
front_end_op "$work/op_nolane" h.spice n.spice "$work/missing.sp" 2> /dev/null
result "a missing lane netlist fails" "$([ $? -ne 0 ] && echo 1)"

echo "test_spice: $failures failures"
[ "$failures" -eq 0 ]
