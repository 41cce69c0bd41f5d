#!/usr/bin/env bash
# ============================================================================
# crossings.sh   model bench at the four crossed corners
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
usage="usage: crossings.sh [NAME...] | --header NAME | --settings NAME | --table FOLDER NAME..."
names_all=(ss_cold ff_hot_low ss_rc_low ff_rc_high)
cells=(rx_term bias_gen ctle_stage slicer offset_dac dfe_select clk_rx pi div4 dff)

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# crossing NAME: sets process, vdd, temp and scale, the signoff corner's
# values with one of them changed
crossing() {
    case $1 in
        ss_cold)    process=ss vdd=0.665 temp=0   scale=1.15 ;;
        ff_hot_low) process=ff vdd=0.665 temp=100 scale=0.85 ;;
        ss_rc_low)  process=ss vdd=0.665 temp=100 scale=0.85 ;;
        ff_rc_high) process=ff vdd=0.735 temp=0   scale=1.15 ;;
        *) echo "crossings.sh: unknown crossing '$1'" >&2; return 1 ;;
    esac
}

# header NAME: as signoff writes it for a corner
header() {
    crossing "$1" || return 1
    cat <<HEADER
* $1
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_${process^^}.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
.param cwire=1.5e-16
.include "$root/spice/wires_single.sp"
HEADER
}

# settings NAME FOLDER: the variables that sign-off gives a bench
settings() {
    crossing "$1" || return 1
    local folder=$2
    cat <<SETTINGS
SIGNOFF_CORNER=$1
SIGNOFF_PROCESS=$process
SIGNOFF_VDD=$vdd
SIGNOFF_TEMP=$temp
SIGNOFF_RSCALE=$scale
SIGNOFF_CSCALE=$scale
SIGNOFF_CWIRE=1.5e-16
SIGNOFF_SEED=
SIGNOFF_DIR=$folder/run
SIGNOFF_HEADER=$folder/header.spice
SIGNOFF_NETLIST=$folder/cells.spice
SPICE_USERINIT_DIR=$folder/spice
SETTINGS
}

# ----------------------------------------------------------------------------
# One crossing
# ----------------------------------------------------------------------------

# last figure of a log, refused when missing or not a number
value() {
    local found
    found=$(awk -v n="$1" '$1 == n && $2 == "=" {v = $3} END {print v}' "$2")
    [[ "$found" =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] \
        || { echo "crossings.sh: no figure $1 in $2" >&2; return 1; }
    echo "$found"
}

# put NAME LOG [AS]: a figure line, refused when the figure is missing
put() {
    local found
    found=$(value "$1" "$2") || return 1
    echo "${3:-$1} = $found"
}

# run_crossing NAME MODE JOBS: the bench into $out/NAME, then the summary
run_crossing() {
    local name=$1 mode=$2 jobs=$3
    local folder=$out/$name
    rm -rf "$folder"
    mkdir -p "$folder/run" "$folder/spice"
    header "$name" > "$folder/header.spice"
    {
        echo "* The cells of bench model"
        for cell in "${cells[@]}"; do echo "* $cell"; cat "$root/spice/$cell.sp"; done
    } > "$folder/cells.spice"
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
        "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" "setcs sourcepath = ( \$sourcepath '$root' )" \
        > "$folder/spice/.spiceinit"
    settings "$name" "$folder" > "$folder/settings.txt"
    mapfile -t variables < "$folder/settings.txt"

    local started
    started=$(date +%s)
    ( cd "$root" && env "${variables[@]}" OMP_NUM_THREADS=1 LANE_JOBS="$jobs" bash benches/lane.sh "$mode" ) \
        > "$folder/command.log" 2> "$folder/command.err" \
        || { echo "crossings.sh: $name: lane.sh $mode failed, see $folder/command.err" >&2; return 1; }

    # The lane bench takes the seeds' offsets itself, the model bench here.
    local run=$folder/run log=$folder/command.log
    if [ ! -s "$run/seed_offsets/slicers.txt" ]; then
        ( cd "$root" && env "${variables[@]}" SIGNOFF_DIR="$run/seed_offsets" OFFSET_JOBS="$jobs" \
            OFFSET_STAGE=before bash benches/slicer/offsets.sh ) > "$folder/seed_offsets.log" 2>&1 \
            || { echo "crossings.sh: $name: offsets.sh failed, see $folder/seed_offsets.log" >&2; return 1; }
    fi

    # reach of the eight lane slicers and the seeds on the model eye
    local prefix=
    [ "$mode" = lane ] && prefix=model_
    "$root/build/bin/miyori" reach --trips "$run/trip/trips.txt" --h1-mv "$(value trained_h1_mv "$log")" \
        --height-mv "$(value "${prefix}eye_height_mv" "$log")" --offsets "$run/seed_offsets/slicers.txt" \
        | grep ' = ' > "$folder/reach.log"

    {
        echo "crossing = $name"
        for figure in trained_h0_mv trained_h1_mv gain_code; do put "$figure" "$log" || return 1; done
        for figure in done eye_height_mv opening_ui; do put "$prefix$figure" "$log" "model_$figure" || return 1; done
        for figure in reach_max_mv reach_spare_mv reach_seeds dac_step_min_mv dac_step_max_mv; do
            put "$figure" "$folder/reach.log" || return 1
        done
        for figure in slicer_noise_transient_mv_rms slicer_noise_fit_mv_rms slicer_cm_v; do
            put "$figure" "$log" || return 1
        done
        if [ "$mode" = model ]; then
            for figure in superposition_error_pct ctle1_tail_headroom_mv ctle1_pair_headroom_mv \
                ctle2_tail_headroom_mv ctle2_pair_headroom_mv; do
                put "$figure" "$log" || return 1
            done
        else
            for figure in prbs_errors eye_height_mv eye_width_ui; do put "$figure" "$log" "lane_$figure" || return 1; done
        fi
        echo "crossing_wall_s = $(( $(date +%s) - started ))"
    } > "$folder/summary.log"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# table FOLDER NAME...: rst grid of the summaries of the crossings named
table() {
    local folder=$1; shift
    local name
    for name in "$@"; do
        [ -r "$folder/$name/summary.log" ] || { echo "crossings.sh: no summary of $name in $folder" >&2; return 1; }
    done
    awk -v names="$*" -v folder="$folder" '
        function get(name, key, optional,   line, fields, v) {
            v = ""
            while ((getline line < (folder "/" name "/summary.log")) > 0) {
                split(line, fields, " ")
                if (fields[1] == key && fields[2] == "=") v = fields[3]
            }
            close(folder "/" name "/summary.log")
            if (v == "" && !optional) { printf "crossings.sh: %s lacks %s\n", name, key > "/dev/stderr"; failed = 1 }
            return v
        }
        function cell(name, row) {
            if (row == 1) return sprintf("%.1f, %.1f", get(name, "trained_h0_mv"), get(name, "trained_h1_mv"))
            if (row == 2) return get(name, "gain_code")
            if (row == 3) return get(name, "model_done") == 1 ? "done" : "not done"
            if (row == 4) return sprintf("%.1f", get(name, "model_eye_height_mv"))
            if (row == 5) return sprintf("%.3f", get(name, "model_opening_ui"))
            if (row == 6) return sprintf("%.1f", get(name, "reach_max_mv"))
            if (row == 7) return sprintf("%.1f", get(name, "reach_spare_mv"))
            if (row == 8) return sprintf("%.2f-%.2f", get(name, "dac_step_min_mv"), get(name, "dac_step_max_mv"))
            if (row == 9) return sprintf("%.2f", get(name, "slicer_noise_transient_mv_rms"))
            # the lane bench runs no front-end PRBS deck
            if ((row == 10 || row == 11) && get(name, "lane_prbs_errors", 1) != "") return "not run"
            if (row == 10) return sprintf("%.0f, %.0f", get(name, "ctle1_tail_headroom_mv"), get(name, "ctle2_tail_headroom_mv"))
            if (row == 11) return sprintf("%.0f, %.0f", get(name, "ctle1_pair_headroom_mv"), get(name, "ctle2_pair_headroom_mv"))
        }
        BEGIN {
            count = split(names, list, " ")
            label[1] = "h0, h1 at the trained code (mV)"
            label[2] = "gain code trained on the model"
            label[3] = "training on the model"
            label[4] = "model eye height (mV)"
            label[5] = "opening at 1e-12, model (UI)"
            label[6] = "threshold reach, 8 + 32 slicers (mV)"
            label[7] = "reach spare in the DAC (mV)"
            label[8] = "DAC step of 8 slicers (mV)"
            label[9] = "slicer noise, transient (mV rms)"
            label[10] = "tail vds less vdsat, CTLE 1, 2 (mV)"
            label[11] = "pair vds less vdsat, CTLE 1, 2 (mV)"
            rule = sprintf("%-38s", "======================================")
            for (i = 1; i <= count; i++) rule = rule " ============="
            print rule
            line = sprintf("%-38s", "figure")
            for (i = 1; i <= count; i++) line = line sprintf(" %-13s", list[i])
            print line
            print rule
            for (row = 1; row <= 11; row++) {
                line = sprintf("%-38s", label[row])
                for (i = 1; i <= count; i++) line = line sprintf(" %-13s", cell(list[i], row))
                print line
            }
            print rule
            exit failed
        }' | sed 's/ *$//'
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

case ${1:-} in
    --header)   [ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }; header "$2"; exit ;;
    --settings) [ $# -eq 3 ] || { echo "$usage" >&2; exit 2; }; settings "$2" "$3"; exit ;;
    --table)    [ $# -ge 3 ] || { echo "$usage" >&2; exit 2; }; shift; table "$@"; exit ;;
    -*)         echo "$usage" >&2; exit 2 ;;
esac

names=("$@")
[ ${#names[@]} -gt 0 ] || names=("${names_all[@]}")
for name in "${names[@]}"; do crossing "$name" > /dev/null || exit 2; done
lane_crossing=${CROSSING_LANE:-}
if [ -n "$lane_crossing" ]; then
    crossing "$lane_crossing" > /dev/null || exit 2
    [[ " ${names[*]} " == *" $lane_crossing "* ]] \
        || { echo "crossings.sh: CROSSING_LANE=$lane_crossing is not among the crossings run" >&2; exit 2; }
fi
out=${CROSSING_OUT:-$root/build/crossings}
cores=${CROSSING_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
[[ "$cores" =~ ^[1-9][0-9]*$ ]] || { echo "crossings.sh: CROSSING_JOBS must be a positive count" >&2; exit 2; }
for tool in miyori miyori-link; do
    [ -x "$root/build/bin/$tool" ] || { echo "crossings.sh: build/bin/$tool is not built" >&2; exit 1; }
done
mkdir -p "$out"

# Each crossing's block runs take a share of the cores, so crossings run side
# by side only when each gets at least one core.
at_once=$(( cores < ${#names[@]} ? cores : ${#names[@]} ))
share=$(( cores / at_once ))
pids=()
declare -A crossing_of
failed=()
for name in "${names[@]}"; do
    while [ "${#pids[@]}" -ge "$at_once" ]; do
        if ! wait -n -p done_pid; then failed+=("${crossing_of[$done_pid]}"); fi
        mapfile -t pids < <(printf '%s\n' "${pids[@]}" | grep -vx "$done_pid")
    done
    mode=model
    [ "$name" = "$lane_crossing" ] && mode=lane
    echo "crossings.sh: $name, $mode bench on $share cores into $out/$name"
    run_crossing "$name" "$mode" "$share" &
    crossing_of[$!]=$name
    pids+=("$!")
done
while [ "${#pids[@]}" -gt 0 ]; do
    if ! wait -n -p done_pid; then failed+=("${crossing_of[$done_pid]}"); fi
    mapfile -t pids < <(printf '%s\n' "${pids[@]}" | grep -vx "$done_pid")
done

for name in "${names[@]}"; do
    [ -r "$out/$name/summary.log" ] && cat "$out/$name/summary.log"
done
if [ "${#failed[@]}" -gt 0 ]; then
    echo "crossings.sh: failed: ${failed[*]}" >&2
    exit 1
fi
table "$out" "${names[@]}" > "$out/crossings.rst"
cat "$out/crossings.rst"
echo "crossings.sh: table in $out/crossings.rst"
