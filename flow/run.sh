#!/usr/bin/env bash
# ============================================================================
# run.sh   rx_logic through the OpenROAD flow, timing figures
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

# Start, end, launch clock, data and capture clock delays of a section's
# one path, with its clock paths expanded, and the kind of end point. Each
# clock network runs from its edge to the pin that it reaches. A port timed
# without a reference pin shows a network of 0, and only a port may.
path_delays() {
    local report=$1 name=$2
    section "$report" "$name" | awk '
        function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
        /^Startpoint:/ { paths++; from = $2; input = ($3 == "(input"); next }
        /^Endpoint:/   { to = $2; output = ($3 == "(output"); next }
        !number($1)    { next }

        # time-only lines
        !number($2) {
            if ($2 == "data" && $3 == "arrival" && !arrived) {
                arrived = 1
                if (!started) bad = 1
                delay = $1 - start
            }
            capturing = 0
            next
        }

        # clock edges, source latency and collapsed networks
        $3 == "clock" && $NF == "edge)" {
            edges++
            if (edges == 1) { launch_edge = $2; tree = $2 }
            if (edges == 2 && arrived) { capture_edge = $2; capture_end = $2; capturing = 1 }
            next
        }
        $3 == "clock" && ($4 == "network" || $4 == "source") {
            if ($4 == "network" && $1 + 0 != 0) collapsed = 1
            if (!started) tree = $2
            if (capturing) capture_end = $2
            next
        }

        # launch clock up to the start point
        !started && $4 == "input" && $5 == "external" {
            started = 1
            launch = tree - launch_edge
            start = $2
            next
        }
        !arrived && $3 != "^" && $3 != "v" { bad = 1; next }
        !started {
            tree = $2
            if (index($4, from "/") == 1) {
                started = 1
                launch = tree - launch_edge
                start = $2
            }
            next
        }

        # capture clock up to the first line of the check
        capturing {
            if ($3 == "^" || $3 == "v") capture_end = $2
            else capturing = 0
        }

        END {
            capture = capture_end - capture_edge
            if (bad || collapsed || paths != 1 || !arrived || edges != 2 || delay <= 0) exit 1
            if (launch < 0 || capture < 0 || (launch == 0 && !input) || (capture == 0 && !output)) exit 1
            printf "%s %s %.6f %.6f %.6f %s\n", from, to, launch, delay, capture, output ? "output" : "register"
        }' || fail "$report: no single path with readable clock networks under $name"
}

# Derate in percent, the least of launch clock, data and capture clock. A
# setup check takes the launch clock and data late and the capture clock
# early, and a hold check the converse. OpenSTA times the clock of an output
# delay's reference pin on the check's own side, so that clock is compared
# there.
derate() {
    local report=$1 name=$2 side=$3 derated plain
    derated=$(path_delays "$report" "$name") || exit 1
    plain=$(path_delays "$report" "${name}_underated") || exit 1
    [ "$(cut -d ' ' -f 1,2,6 <<< "$derated")" = "$(cut -d ' ' -f 1,2,6 <<< "$plain")" ] \
        || fail "$report: $name and ${name}_underated are different paths"
    awk -v side="$side" -v derated="$derated" -v plain="$plain" 'BEGIN {
        if (split(derated, d, " ") != 6 || split(plain, p, " ") != 6) exit 1
        for (i = 3; i <= 5; i++) {
            if (d[i] == 0 && p[i] == 0) continue
            if (d[i] <= 0 || p[i] <= 0) exit 1
            late = (side == "late") != (i == 5 && d[6] == "register")
            figure = (late ? d[i] / p[i] - 1 : 1 - d[i] / p[i]) * 100
            if (!count++ || figure < least) least = figure
        }
        if (!count) exit 1
        printf "%.3f\n", least
    }' || fail "$report: a clock network under $name is 0 on one side only"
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

# least derate over the worst setup and hold paths of each report
derate_figure() {
    local derates=() report side
    for report in "$@"; do
        [ -r "$report" ] || fail "no timing report $report"
        for side in setup_path:late hold_path:early; do
            derates+=("$(derate "$report" "${side%:*}" "${side#*:}")") || exit 1
        done
    done
    least "${derates[@]}"
}

# six figures from two timing reports and the router's log and report
figures() {
    local slow=$1 fast=$2 log=$3 drc=$4 file
    for file in "$slow" "$fast"; do
        [ -r "$file" ] || fail "no timing report $file"
    done

    local setup_slow hold_slow setup_fast hold_fast violations derate_pct
    setup_slow=$(worst_slack "$slow" setup slow)
    hold_slow=$(worst_slack "$slow" hold slow)
    setup_fast=$(worst_slack "$fast" setup fast)
    hold_fast=$(worst_slack "$fast" hold fast)
    violations=$(route_violations "$log" "$drc")
    derate_pct=$(derate_figure "$slow" "$fast")

    echo "setup_slack_slow_ns = $setup_slow"
    echo "hold_slack_slow_ns = $hold_slow"
    echo "setup_slack_fast_ns = $setup_fast"
    echo "hold_slack_fast_ns = $hold_fast"
    echo "route_violations = $violations"
    echo "derate_pct = $derate_pct"
}

mode=routed
case ${1:-} in
    --figures)
        [ $# -eq 5 ] || fail "usage: run.sh --figures SLOW_REPORT FAST_REPORT ROUTE_LOG DRC_REPORT"
        figures "$2" "$3" "$4" "$5"
        exit 0 ;;
    --derate)
        [ $# -eq 3 ] || fail "usage: run.sh --derate SLOW_REPORT FAST_REPORT"
        figure=$(derate_figure "$2" "$3")
        echo "derate_pct = $figure"
        exit 0 ;;
    --cts)
        [ $# -eq 1 ] || fail "usage: run.sh --cts"
        mode=cts ;;
    "") ;;
    *)  fail "unknown option $1" ;;
esac

# ----------------------------------------------------------------------------
# Stock flow to the finished layout, or to the built clock tree
# ----------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -r "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
command -v openroad > /dev/null || fail "openroad is not on PATH"

if [ "$mode" = cts ]; then
    run=${SIGNOFF_DIR:-$root/build/flow_cts}
else
    run=${SIGNOFF_DIR:-$root/build/flow}
fi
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

target=finish
odb=$results/6_final.odb
spef=$results/6_final.spef
rc=
if [ "$mode" = cts ]; then
    target=cts
    odb=$results/4_cts.odb
    spef=
    rc=$("${orfs[@]}" -s print-SET_RC_TCL 2> /dev/null | sed -n 's/^SET_RC_TCL: //p')
    [ -r "$rc" ] || fail "the flow gives no wire RC script"
fi

"${orfs[@]}" NUM_CORES="$jobs" "$target" > flow.log 2>&1 || fail "the stock flow stopped, see $run/flow.log"
for file in "$odb" $spef; do
    [ -s "$file" ] || fail "the flow left no $(basename "$file")"
done
cells=$(awk '$NF == "cells" {print $1; exit}' "$run/reports/asap7/rx_logic/base/synth_stat.txt")
echo "flow: ${cells:-unknown} cells after synthesis" >&2

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

# Each session reads the SDC after the tree is marked built, so port budgets
# take the tree's latency. Parasitics are loaded again after the SDC because
# set_load ahead of them is timed wrongly until then. Before routing they are
# estimated from the placement.
rm -f timing_slow.rpt timing_fast.rpt
cat > timing.tcl << 'EOF'
set report $::env(FLOW_REPORT)

proc section {name} {
    set file [open $::report a]
    puts $file "==== $name"
    close $file
}

proc parasitics {} {
    if {$::env(FLOW_SPEF) ne ""} {
        read_spef $::env(FLOW_SPEF)
    } else {
        estimate_parasitics -placement
    }
}

foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
if {$::env(FLOW_RC) ne ""} {
    source $::env(FLOW_RC)
}

parasitics
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
parasitics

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

# worst path overall with its clock paths, derated and underated
foreach kind {setup hold} delay {max min} {
    set path [[lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0] path]
    set ends($kind) [list [[$path start_path] pin] [$path pin]]
}
foreach suffix {"" _underated} {
    if {$suffix ne ""} {
        unset_timing_derate
    }
    foreach kind {setup hold} delay {max min} {
        section ${kind}_path$suffix
        report_checks -path_delay $delay -from [lindex $ends($kind) 0] -to [lindex $ends($kind) 1] \
            -format full_clock_expanded -digits 6 >> $report
    }
}
EOF

for corner in slow fast; do
    libs=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" 2> /dev/null | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [ -n "$libs" ] || fail "the flow gives no Liberty files for $corner"
    FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_REPORT=$run/timing_$corner.rpt \
    FLOW_ODB=$odb FLOW_SPEF=$spef FLOW_RC=$rc FLOW_SDC=$flow_dir/constraint.sdc \
        openroad -no_init -no_splash -exit timing.tcl > "timing_$corner.log" 2>&1 \
        || fail "the $corner timing session stopped, see $run/timing_$corner.log"
done

if [ "$mode" = cts ]; then
    figure=$(derate_figure "$run/timing_slow.rpt" "$run/timing_fast.rpt")
    echo "derate_pct = $figure"
else
    figures "$run/timing_slow.rpt" "$run/timing_fast.rpt" \
        "$run/logs/asap7/rx_logic/base/5_2_route.log" "$run/reports/asap7/rx_logic/base/5_route_drc.rpt"
fi
echo "flow: $((SECONDS - start)) s in $run" >&2
