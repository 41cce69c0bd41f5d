#!/usr/bin/env bash
# ============================================================================
# run.sh   rx_logic through the OpenROAD flow, routed timing figures
# ============================================================================
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

# A timing report holds 'key = value' lines, then sections that each start
# with '==== NAME'.
section() {
    awk -v name="$2" '
        $1 == "====" { inside = ($2 == name); if (inside) found = 1; next }
        inside       { print }
        END          { exit !found }' "$1"
}

# seconds per time unit, after the corner checks
time_unit() {
    local report=$1 corner=$2 grade
    case $corner in
        slow) grade=_SS_ ;;
        fast) grade=_FF_ ;;
        *)    fail "unknown corner $corner" ;;
    esac
    awk -v corner="$corner" -v grade="$grade" '
        $1 == "====" { exit }
        $2 != "="    { next }
        $1 == "corner"    { seen = $3 }
        $1 == "liberty"   { libs++; if (index($3, grade) == 0) wrong = $3 }
        $1 == "time_unit" { unit = $3 }
        END {
            if (seen != corner) { print "corner " seen " in place of " corner > "/dev/stderr"; exit 1 }
            if (!libs || wrong != "") { print "Liberty " wrong " is not a " corner " view" > "/dev/stderr"; exit 1 }
            if (unit !~ /^[0-9.]+([eE]-?[0-9]+)?$/ || unit + 0 <= 0) { print "no time unit" > "/dev/stderr"; exit 1 }
            print unit
        }' "$report"
}

# least slack of a section, ns
worst_slack() {
    local report=$1 name=$2 corner=$3 unit
    unit=$(time_unit "$report" "$corner") || fail "$report: bad header"
    section "$report" "$name" | awk -v unit="$unit" '
        /^Startpoint:/ { paths++ }
        $2 == "slack" && $3 ~ /^\((MET|VIOLATED)\)$/ {
            if ($1 !~ /^-?[0-9]+(\.[0-9]+)?$/) { bad = 1; next }
            slacks++
            if (slacks == 1 || $1 + 0 < least) least = $1 + 0
        }
        END {
            if (bad || !paths || slacks != paths) exit 1
            printf "%.4f\n", least * unit / 1e-9
        }' || fail "$report: no readable slack under $name"
}

# Start, end and data delay of a section's one path. The delay runs from the
# start point to the data arrival, so it leaves out the clock edge, the
# clock's latency and any external delay, which a derate does not scale.
path_delay() {
    local report=$1 name=$2
    section "$report" "$name" | awk '
        function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
        /^Startpoint:/ { paths++; from = $2 }
        /^Endpoint:/   { to = $2 }
        arrived        { next }
        $2 == "data" && $3 == "arrival" {
            arrived = 1
            if (!number($1) || !started) bad = 1
            delay = $1 - start
            next
        }
        number($1) && number($2) {
            if (!started && ($3 == "^" || $3 == "v") && !($4 == "input" && $5 == "external")) {
                started = 1
                start = previous
            }
            previous = $2
        }
        END {
            if (bad || paths != 1 || !arrived || delay <= 0) exit 1
            printf "%s %s %.6f\n", from, to, delay
        }' || fail "$report: no single readable path under $name"
}

# derate in percent, late or early
derate() {
    local report=$1 name=$2 side=$3 derated plain
    derated=$(path_delay "$report" "$name")
    plain=$(path_delay "$report" "${name}_underated")
    [ "${derated% *}" = "${plain% *}" ] || fail "$report: $name and ${name}_underated are different paths"
    awk -v side="$side" -v d="${derated##* }" -v p="${plain##* }" 'BEGIN {
        ratio = d / p
        printf "%.3f\n", (side == "late" ? ratio - 1 : 1 - ratio) * 100
    }'
}

# The detailed router's last count, checked against its DRC report.
route_violations() {
    local log=$1 drc=$2 count listed
    [ -r "$log" ] || fail "no detailed-routing log $log"
    [ -r "$drc" ] || fail "no detailed-routing report $drc"
    count=$(awk '
        /Number of violations =/ { last = $NF; sub(/\.$/, "", last) }
        /Complete detail routing/ { done = 1; final = last }
        END {
            if (!done || final !~ /^[0-9]+$/) exit 1
            print final
        }' "$log") || fail "$log: no final violation count"
    listed=$(awk '
        /^violation type:/ { count++; next }
        /^[ \t]/ && count  { next }
        NF                 { exit 1 }
        END                { print count + 0 }' "$drc") || fail "$drc: unreadable line"
    [ "$count" -eq "$listed" ] || fail "$log gives $count violations and $drc lists $listed"
    echo "$count"
}

least() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

# six figures from two timing reports and the router's log and report
figures() {
    local slow=$1 fast=$2 log=$3 drc=$4 file
    for file in "$slow" "$fast"; do
        [ -r "$file" ] || fail "no timing report $file"
    done

    local setup_slow hold_slow setup_fast hold_fast violations derates=() report side
    setup_slow=$(worst_slack "$slow" setup slow)
    hold_slow=$(worst_slack "$slow" hold slow)
    setup_fast=$(worst_slack "$fast" setup fast)
    hold_fast=$(worst_slack "$fast" hold fast)
    violations=$(route_violations "$log" "$drc")
    for report in "$slow" "$fast"; do
        for side in setup_path:late hold_path:early; do
            derates+=("$(derate "$report" "${side%:*}" "${side#*:}")") || exit 1
        done
    done

    echo "setup_slack_slow_ns = $setup_slow"
    echo "hold_slack_slow_ns = $hold_slow"
    echo "setup_slack_fast_ns = $setup_fast"
    echo "hold_slack_fast_ns = $hold_fast"
    echo "route_violations = $violations"
    echo "derate_pct = $(least "${derates[@]}")"
}

if [ "${1:-}" = "--figures" ]; then
    [ $# -eq 5 ] || fail "usage: run.sh --figures SLOW_REPORT FAST_REPORT ROUTE_LOG DRC_REPORT"
    figures "$2" "$3" "$4" "$5"
    exit 0
fi

# ----------------------------------------------------------------------------
# Stock flow from RTL to the finished layout
# ----------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -r "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
command -v openroad > /dev/null || fail "openroad is not on PATH"

run=${SIGNOFF_DIR:-$root/build/flow}
# Sign-off sets OMP_NUM_THREADS=1 for its simulators, which nproc obeys, so
# the count is taken without it.
jobs=${FLOW_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"
start=$SECONDS

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run")
results=$run/results/asap7/rx_logic/base
rm -rf "$run"/{logs,objects,reports,results}/asap7/rx_logic

"${orfs[@]}" NUM_CORES="$jobs" finish > flow.log 2>&1 || fail "the stock flow stopped, see $run/flow.log"
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done
cells=$(awk '$NF == "cells" {print $1; exit}' "$run/reports/asap7/rx_logic/base/synth_stat.txt")
echo "flow: ${cells:-unknown} cells after synthesis" >&2

# ----------------------------------------------------------------------------
# Timing of the routed layout, one corner a session
# ----------------------------------------------------------------------------

# Each session reads the SDC after the tree is marked built, so port budgets
# take the routed tree's latency. The SPEF is read again after the SDC
# because set_load ahead of it is timed wrongly until then.
rm -f timing_slow.rpt timing_fast.rpt
cat > timing.tcl << 'EOF'
set report $::env(FLOW_REPORT)

proc section {name} {
    set file [open $::report a]
    puts $file "==== $name"
    close $file
}

foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)

read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# header
set file [open $report w]
puts $file "corner = $::env(FLOW_CORNER)"
foreach lib $::env(FLOW_LIBS) {
    puts $file "liberty = $lib"
}
puts $file "time_unit = [format %.6g [sta::unit_scale time]]"
close $file

# worst path of each group
section setup
report_checks -path_delay max -format full -digits 6 >> $report
section hold
report_checks -path_delay min -format full -digits 6 >> $report

# worst path overall, from its data start point
foreach kind {setup hold} delay {max min} {
    set path [[lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0] path]
    set ends($kind) [list [[$path start_path] pin] [$path pin]]
}
foreach kind {setup hold} delay {max min} {
    section ${kind}_path
    report_checks -path_delay $delay -from [lindex $ends($kind) 0] -to [lindex $ends($kind) 1] \
        -format full -digits 6 >> $report
}
# the same paths underated
unset_timing_derate
foreach kind {setup hold} delay {max min} {
    section ${kind}_path_underated
    report_checks -path_delay $delay -from [lindex $ends($kind) 0] -to [lindex $ends($kind) 1] \
        -format full -digits 6 >> $report
}
EOF

for corner in slow fast; do
    libs=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" 2> /dev/null | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [ -n "$libs" ] || fail "the flow gives no Liberty files for $corner"
    FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_REPORT=$run/timing_$corner.rpt \
    FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_SDC=$flow_dir/constraint.sdc \
        openroad -no_init -no_splash -exit timing.tcl > "timing_$corner.log" 2>&1 \
        || fail "the $corner timing session stopped, see $run/timing_$corner.log"
done

figures "$run/timing_slow.rpt" "$run/timing_fast.rpt" \
    "$run/logs/asap7/rx_logic/base/5_2_route.log" "$run/reports/asap7/rx_logic/base/5_route_drc.rpt"
echo "flow: $((SECONDS - start)) s in $run" >&2
