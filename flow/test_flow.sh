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

# The reports follow the timing session's layout. At the slow corner the
# worst path of each section comes last and at the fast corner first. Data
# delays of the worst paths, derated on underated: slow setup 795 on 750
# (late 6 %), slow hold 56.7 on 60 (early 5.5 %), fast setup 740 on 692
# (late 6.94 %), fast hold 22.5 on 23.5 (early 4.26 %).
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
    if figures "$@" > "$work/out" 2>&1; then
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
check setup_slack_slow_ns -0.0400 0.00005 "$work/a.txt"
check hold_slack_slow_ns   0.0378 0.00005 "$work/a.txt"
check setup_slack_fast_ns  0.0300 0.00005 "$work/a.txt"
check hold_slack_fast_ns   0.0185 0.00005 "$work/a.txt"
check route_violations     0      0       "$work/a.txt"
check derate_pct           4.255  0.001   "$work/a.txt"

figures "$slow" "$fast" "$cases/route_three.log" "$cases/drc_three.rpt" > "$work/b.txt" 2>&1
check route_violations 3 0 "$work/b.txt"

# slack in a report timed in ns
sed 's/^time_unit = 1e-12/time_unit = 1e-09/' "$slow" > "$work/slow_ns.rpt"
figures "$work/slow_ns.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/c.txt" 2>&1
check setup_slack_slow_ns -40.0 0.00005 "$work/c.txt"

# the least derate on the slow setup path instead, 795 on 785
figures "$cases/timing_slow_late.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt" > "$work/d.txt" 2>&1
check derate_pct 1.274 0.001 "$work/d.txt"

# no derate: each underated path as derated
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
check derate_pct 0 0.0001 "$work/e.txt"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

must_fail "a missing timing report" "$work/none.rpt" "$fast" "$cases/route_clean.log" "$cases/drc_clean.rpt"

sed 's/^ *-40\.0000   slack/           -4O.0000   slack/' "$slow" > "$work/garbled.rpt"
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

grep -v 'Complete detail routing' "$cases/route_clean.log" > "$work/unfinished.log"
must_fail "an unfinished detailed route" "$slow" "$fast" "$work/unfinished.log" "$cases/drc_clean.rpt"

sed 's/Number of violations = 0\./Number of violations = none./' "$cases/route_clean.log" > "$work/garbled.log"
must_fail "a garbled violation count" "$slow" "$fast" "$work/garbled.log" "$cases/drc_clean.rpt"

must_fail "a DRC report that disagrees with the log" "$slow" "$fast" \
    "$cases/route_clean.log" "$cases/drc_three.rpt"
must_fail "a missing DRC report" "$slow" "$fast" "$cases/route_clean.log" "$work/none.rpt"

echo "Tool failed before writing results" > "$work/garbled_drc.rpt"
must_fail "a garbled DRC report" "$slow" "$fast" "$cases/route_clean.log" "$work/garbled_drc.rpt"

if FLOW_HOME=$work SIGNOFF_DIR=$work/run bash "$here/run.sh" > "$work/out" 2>&1; then
    echo "FAIL a missing stock flow: run.sh accepted it"
    failures=$((failures + 1))
else
    echo "ok   a missing stock flow is refused"
fi

echo "test_flow: $failures failures"
[ "$failures" -eq 0 ]
