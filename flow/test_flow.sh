#!/usr/bin/env bash
# ============================================================================
# test_flow.sh   tests of the report parsers in run.sh
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
cases=$(dirname "$here")/tests/cases/flow
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

# The reports follow the timing session's layout. The slack sections are
# read alone, and each path section holds one path with its clock paths
# expanded. Derated on underated, the slow setup path has clocks of 157.5
# and 142.5 on 150 (late and early 5 %) and data of 795 on 750 (late 6 %),
# and the slow hold path clocks of 139.65 on 147 and 160.65 on 153 (early and
# late 5 %) and data of 56.7 on 60 (early 5.5 %). The fast setup path starts
# at a data input without a reference pin, so its launch clock is 0, with
# data of 44 on 41.5 (late 6.02 %) and a capture clock of 91.2 on 96 (early
# 5 %). The fast hold path ends at an output, whose reference pin OpenSTA
# times early in a hold check, with clocks of 95.95 on 101 (early 5 %) and
# data of 61.7 on 65.3 (early 5.51 %).
slow=$cases/timing_slow.rpt
fast=$cases/timing_fast.rpt

failures=0
figures() {
    bash "$here/run.sh" --figures "$@"
}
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
    if [ "${1:0:2}" != "--" ]; then
        set -- --figures "$@"
    fi
    if bash "$here/run.sh" "$@" > "$work/out" 2>&1; then
        echo "FAIL $what: run.sh accepted it"
        failures=$((failures + 1))
    else
        echo "ok   $what is refused ($(tail -n 1 "$work/out"))"
    fi
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

figures "$slow" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/a.txt" 2>&1 \
    || { echo "FAIL run.sh refused the fixture"; tail -n 5 "$work/a.txt"; exit 1; }
check setup_slack_slow_ns -0.0348 0.00005 "$work/a.txt"
check hold_slack_slow_ns   0.0470 0.00005 "$work/a.txt"
check setup_slack_fast_ns  0.0300 0.00005 "$work/a.txt"
check hold_slack_fast_ns   0.0185 0.00005 "$work/a.txt"
check route_violations     0      0       "$work/a.txt"
check derate_pct           5.000  0.0005  "$work/a.txt"

figures "$slow" "$fast" "$cases/route_three.log" "$cases/drc_three.rpt" > "$work/b.txt" 2>&1
check route_violations 3 0 "$work/b.txt"

# slack in a report timed in ns
sed 's/^time_unit = 1e-12/time_unit = 1e-09/' "$slow" > "$work/slow_ns.rpt"
figures "$work/slow_ns.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/c.txt" 2>&1
check setup_slack_slow_ns -34.8 0.00005 "$work/c.txt"

# the least derate on the slow setup path's data instead, 795 on 785
figures "$cases/timing_slow_late.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/d.txt" 2>&1
check derate_pct 1.274 0.0005 "$work/d.txt"

# no derate: each underated path as derated, in either report and in both
no_derate() {
    awk '$1 == "====" {skip = ($2 ~ /_underated$/)} !skip' "$1"
    for kind in setup_path hold_path; do
        echo "==== ${kind}_underated"
        awk -v n="$kind" '$1 == "====" {inside = ($2 == n); next} inside' "$1"
    done
}
no_derate "$slow" > "$work/slow_flat.rpt"
no_derate "$fast" > "$work/fast_flat.rpt"
figures "$work/slow_flat.rpt" "$work/fast_flat.rpt" "$cases/route_clean.log" "$cases/drc_clean.rpt" \
    > "$work/e.txt" 2>&1
check derate_pct 0 0.0005 "$work/e.txt"
figures "$work/slow_flat.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/e1.txt" 2>&1
check derate_pct 0 0.0005 "$work/e1.txt"
figures "$slow" "$work/fast_flat.rpt" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/e2.txt" 2>&1
check derate_pct 0 0.0005 "$work/e2.txt"

# the slow paths derated on data only, clocks as underated
figures "$cases/timing_slow_data_only.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" \
    > "$work/f.txt" 2>&1
check derate_pct 0 0.0005 "$work/f.txt"

# the slow setup path's capture clock derated late, 157.5 on 150
figures "$cases/timing_slow_swapped.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" \
    > "$work/g.txt" 2>&1
check derate_pct -5.000 0.0005 "$work/g.txt"

# the short bench's figure alone
bash "$here/run.sh" --derate "$slow" "$fast" > "$work/h.txt" 2>&1
check derate_pct 5.000 0.0005 "$work/h.txt"
if [ "$(wc -l < "$work/h.txt")" -ne 1 ]; then
    echo "FAIL the derate option printed more than its figure"
    failures=$((failures + 1))
else
    echo "ok   the derate option prints its figure alone"
fi
bash "$here/run.sh" --derate "$cases/timing_slow_data_only.rpt" "$fast" > "$work/i.txt" 2>&1
check derate_pct 0 0.0005 "$work/i.txt"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing timing report" "$work/none.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt"

sed 's/^ *-34\.8000   slack/           -3A.8000   slack/' "$slow" > "$work/garbled.rpt"
must_fail "a garbled slack" "$work/garbled.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt"

grep -v '^==== hold$' "$slow" > "$work/no_hold.rpt"
must_fail "a report without its hold section" "$work/no_hold.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

must_fail "a fast report in place of the slow one" "$fast" "$slow" "$cases/route_clean.log" "$cases/drc_clean.rpt"

sed 's/_SS_nldm/_FF_nldm/' "$slow" > "$work/fast_libs.rpt"
must_fail "fast Liberty in the slow session" "$work/fast_libs.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

awk '$1 == "====" {name = $2} name == "hold_path_underated" {sub(/^Endpoint: drive\.en\[5\]/, "Endpoint: drive.en[6]")} {print}' \
    "$slow" > "$work/other_path.rpt"
must_fail "an underated path with another end point" "$work/other_path.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

# a path report in the collapsed format, without its clock paths
awk '$1 == "====" {name = $2}
     name == "setup_path" && /clock source latency|clk_word \(in\)|clkbuf_/ {next}
     name == "setup_path" && /^   0\.0000    0\.0000   clock clk_word/ {print; print " 157.5000  157.5000   clock network delay (propagated)"; next}
     name == "setup_path" && /^ 800\.0000  800\.0000   clock clk_word/ {print; print " 142.5000  942.5000   clock network delay (propagated)"; next}
     {print}' "$slow" > "$work/collapsed.rpt"
must_fail "a path report with collapsed clock networks" "$work/collapsed.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"
must_fail "the same report for the short bench" --derate "$work/collapsed.rpt" "$fast"

# a path cut before its capture clock
awk '$1 == "====" {name = $2}
     name == "hold_path_underated" && /^   0\.0000    0\.0000   clock clk_word/ {edges++}
     name == "hold_path_underated" && edges == 2 && !/data required time/ {next}
     /data required time/ {edges = 0}
     {print}' "$slow" > "$work/no_capture.rpt"
must_fail "a path without its capture clock" "$work/no_capture.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

# a register launched by an ideal clock
awk '$1 == "====" {name = $2; arrived = 0}
     /data arrival time/ {arrived = 1}
     name == "setup_path" && !arrived && /clock source latency|clk_word \(in\)|clkbuf_/ {next}
     name == "setup_path" && !arrived {sub(/^   0\.0000  157\.5000 \^/, "   0.0000    0.0000 ^")}
     {print}' "$slow" > "$work/ideal_launch.rpt"
must_fail "a register launched without a clock network" "$work/ideal_launch.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

# a line of a latch path in the data
awk '$1 == "====" {name = $2}
     name == "setup_path" && /^ 106\.0000  263\.5000/ {print; print "   5.0000  268.5000   time borrowed from startpoint"; next}
     {print}' "$slow" > "$work/unparsed.rpt"
must_fail "an unknown line in a data path" "$work/unparsed.rpt" "$fast" \
    "$cases/route_clean.log" "$cases/drc_clean.rpt"

grep -v 'Complete detail routing' "$cases/route_clean.log" > "$work/unfinished.log"
must_fail "an unfinished detailed route" "$slow" "$fast" "$work/unfinished.log" "$cases/drc_clean.rpt"

sed 's/Number of violations = 0\./Number of violations = none./' "$cases/route_clean.log" > "$work/garbled.log"
must_fail "a garbled violation count" "$slow" "$fast" "$work/garbled.log" "$cases/drc_clean.rpt"

must_fail "a DRC report that disagrees with the log" "$slow" "$fast" \
    "$cases/route_clean.log" "$cases/drc_three.rpt"
must_fail "a missing DRC report" "$slow" "$fast" "$cases/route_clean.log" "$work/none.rpt"

echo "Tool failed before writing results" > "$work/garbled_drc.rpt"
must_fail "a garbled DRC report" "$slow" "$fast" "$cases/route_clean.log" "$work/garbled_drc.rpt"

for mode in "" --cts; do
    if FLOW_HOME=$work SIGNOFF_DIR=$work/run bash "$here/run.sh" $mode > "$work/out" 2>&1; then
        echo "FAIL a missing stock flow${mode:+ with $mode}: run.sh accepted it"
        failures=$((failures + 1))
    else
        echo "ok   a missing stock flow${mode:+ with $mode} is refused"
    fi
done
must_fail "an unknown option" --route-only

echo "test_flow: $failures failures"
[ "$failures" -eq 0 ]
