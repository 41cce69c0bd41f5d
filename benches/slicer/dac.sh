#!/usr/bin/env bash
# ============================================================================
# dac.sh   single-code steps of the lane slicers' offset DACs
# ============================================================================
set -euo pipefail

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

root=$(pwd)
bin=$root/build/bin
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/spice.sh"

# Sign-off sets OMP_NUM_THREADS=1, which nproc obeys
jobs=${DAC_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || { echo "dac.sh: DAC_JOBS must be a positive count" >&2; exit 2; }
require_tool dac.sh "$bin/miyori"
header=$(readable_file dac.sh "$header")
netlist=$(readable_file dac.sh "$netlist")
run=$(run_folder "$run")
started=$(date +%s)

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

# Calibration binary-searches the whole range and the h1 search moves each
# trim by up to 31 codes from there, so all 63 steps from 0-1 to 62-63 are
# taken.
first_code=0
last_code=63

# The trip gain falls by about 2 % towards both ends of the range (tt), so a
# gain from codes 16 and 48 alone would overstate the end steps. Each
# segment between these codes takes its own gain.
gain_codes="0 16 48 63"
iref=50e-6
slicers=(up0 dn0 up1 dn1 up2 dn2 up3 dn3)

mkdir -p "$run/op" "$run/levels" "$run/trip" "$run/logs"

# ----------------------------------------------------------------------------
# Input common mode of the lane at this corner
# ----------------------------------------------------------------------------

front_end_op "$run/op" "$header" "$netlist" "$root/spice/rx_lane.sp"
common_mode=$(slicer_common_mode "$run/op/nodes.txt")
echo "common_mode_v = $common_mode"

# ----------------------------------------------------------------------------
# Mismatch of the lane slicers, as in the lane bench
# ----------------------------------------------------------------------------

mapfile -t dvt < <("$bin/miyori" gauss --seed 7 --sigma 7.07e-3 --count 16)
[ "${#dvt[@]}" -eq 16 ] || { echo "dac.sh: expected 16 mismatch values" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Trim levels at every code
# ----------------------------------------------------------------------------

# The DAC carries no mismatch, so one operating point a code serves every
# slicer. Only trimp - trimn is kept, because both ladders hold the trim
# common mode within 0.2 mV over the codes (tt). A fault that moves that
# common mode with the code reaches the steps only through the trip gains.
levels_deck() {
    local code bit
    cat <<DECK
* offset DAC levels at every code
.include $header
.include $netlist

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Iref     vdd   ibias $iref
Xbias    ibias vbn vcm vdd vss bias_gen
Vb0      b0    0     0
Vb1      b1    0     0
Vb2      b2    0     0
Vb3      b3    0     0
Vb4      b4    0     0
Vb5      b5    0     0
Xdac     b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss offset_dac

.control
let vsupply = 0
let level = 0
op
let vsupply = v(vdd)
destroy all
DECK
    for ((code = first_code; code <= last_code; code++)); do
        for bit in 0 1 2 3 4 5; do
            if (( (code >> bit) & 1 )); then
                echo "alter vb$bit dc = \$&vsupply"
            else
                echo "alter vb$bit dc = 0"
            fi
        done
        echo "op"
        echo "let level = v(trimp) - v(trimn)"
        echo "echo \"trim_level $code \$&level\""
        echo "destroy all"
    done
    printf 'quit 0\n.endc\n.end\n'
}

levels_deck > "$run/levels/levels.sp"
run_ngspice "$run/levels/levels.sp" "$run/levels/levels.log"
awk '$1 == "trim_level" {print $2, $3}' "$run/levels/levels.log" > "$run/levels/levels.txt"

# ----------------------------------------------------------------------------
# Trip gain of each lane slicer
# ----------------------------------------------------------------------------

trip() {
    local index=$1
    TRIP_CM=$common_mode TRIP_CODES=$gain_codes bash "$here/trip.sh" "$header" "$netlist" \
        "${dvt[$((2 * index))]}" "${dvt[$((2 * index + 1))]}" "$run/trip/${slicers[$index]}"
}

declare -A job_slicer
running=0
failed=()
reap() {
    local pid=""
    if ! wait -n -p pid; then failed+=("${job_slicer[$pid]}"); fi
    running=$((running - 1))
}
for index in "${!slicers[@]}"; do
    while (( running >= jobs )); do reap; done
    trip "$index" > "$run/logs/trip_${slicers[$index]}.log" 2>&1 &
    job_slicer[$!]=${slicers[$index]}
    running=$((running + 1))
done
while (( running > 0 )); do reap; done
if [ "${#failed[@]}" -gt 0 ]; then
    for name in "${failed[@]}"; do echo "== $name"; tail -n 5 "$run/logs/trip_$name.log"; done
    echo "dac.sh: trip searches failed: ${failed[*]}" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

: > "$run/trip/trips.txt"
for name in "${slicers[@]}"; do
    line=$name
    for code in $gain_codes; do
        line+=" $code $(figure "trip_code_${code}_mv" "$run/logs/trip_$name.log")"
    done
    echo "$line" >> "$run/trip/trips.txt"
done

"$bin/miyori" dac-steps --levels "$run/levels/levels.txt" --trips "$run/trip/trips.txt" \
    --slicers "$(IFS=,; echo "${slicers[*]}")" --first "$first_code" --last "$last_code"
echo "dac_jobs = $jobs"
echo "dac_wall_s = $(( $(date +%s) - started ))"
