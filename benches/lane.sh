#!/usr/bin/env bash
# ============================================================================
# lane.sh   model and lane benches from block fits to transistors
# ============================================================================
set -euo pipefail

usage="usage: lane.sh model|lane"
mode=${1:-}
case $mode in
    model|lane) ;;
    *) echo "$usage" >&2; exit 2 ;;
esac

root=$(pwd)
bin=$root/build/bin
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
# Sign-off sets OMP_NUM_THREADS=1 for each bench, which nproc obeys, so the
# block runs count the machine's cores without it.
jobs=${LANE_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
step_ps=${LANE_STEP_PS:-1}

source "$root/benches/lib/spice.sh"
for tool in miyori miyori-link; do require_tool lane.sh "$bin/$tool"; done
header=$(readable_file lane.sh "$header")
netlist=$(readable_file lane.sh "$netlist")
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || { echo "lane.sh: LANE_JOBS must be a positive count" >&2; exit 2; }
[[ "$step_ps" =~ ^[12]$ ]] || { echo "lane.sh: LANE_STEP_PS must be 1 or 2" >&2; exit 2; }
started=$(date +%s)

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

ui=50e-12
word=800e-12
leadin_bits=12            # clocks and dividers start at zero differential
prbs_bits=216             # channel and demux latency, 24-bit lock window, 127 compared bits
pulse_bits=36             # pulse run ends 1.8 ns after the launch, past the tail
clock_start=100e-12       # ck0's first ramp starts here
clock_edge=112.5e-12      # and crosses vdd/2 here
iref=50e-6
tx_pins="txp txn"         # transmitter legs onto the channel
noise_from=10e6           # noise band of the front-end run; the slicer's
noise_to=400e9            # integration window weights it
linear_bits=127           # PRBS run of the superposition check

run=$(run_folder "$run")
mkdir -p "$run/channel" "$run/pulse" "$run/trip" "$run/phase" "$run/lane" "$run/model" "$run/logs"

# ----------------------------------------------------------------------------
# Channel, transmitter and mismatch
# ----------------------------------------------------------------------------

# The pulse carries no jitter, because the model adds its own.
"$bin/miyori" channel --out "$run/channel" > "$run/channel/channel.log"
"$bin/miyori" tx --pattern pulse --bits "$pulse_bits" --leadin "$leadin_bits" --seed 1 --no-jitter \
    --out "$run/pulse/tx.sp" > "$run/pulse/tx.log"
"$bin/miyori" tx --pattern prbs7 --bits "$prbs_bits" --leadin "$leadin_bits" --seed 1 \
    --out "$run/lane/tx.sp" > "$run/lane/tx.log"
pulse_bit=$(figure first_bit_s "$run/pulse/tx.log")
first_bit=$(figure first_bit_s "$run/lane/tx.log")

# one value a device, two devices a slicer, slicers up0 dn0 up1 dn1 ...
mapfile -t dvt < <("$bin/miyori" gauss --seed 7 --sigma 7.07e-3 --count 16)
[ "${#dvt[@]}" -eq 16 ] || { echo "lane.sh: expected 16 mismatch values" >&2; exit 1; }
slicers=(up0 dn0 up1 dn1 up2 dn2 up3 dn3)

# ----------------------------------------------------------------------------
# Deck of the whole lane
# ----------------------------------------------------------------------------

# gain code of the decks below, the middle tap until training sets it
deck_gain=3

# code_level BIT: a static control level
code_level() { if [ "$1" = 1 ]; then echo '{vdd}'; else echo 0; fi; }

# write_deck FILE TX TSTOP PINS(4) UP(4) DN(4) SAVE...
# PINS are 18 levels a phase (en0 .. en15 qi qq) in one word each, as 0/1 strings
write_deck() {
    local file=$1 tx=$2 tstop=$3; shift 3
    local pins=("${@:1:4}") up=("${@:5:4}") dn=("${@:9:4}"); shift 12
    local k b name
    {
        echo "* miyori-rx lane, corner $corner"
        echo ".include $header"
        echo ".include $netlist"
        for level in rx_phase demux rx_lane; do echo ".include $root/spice/$level.sp"; done
        echo ".include $run/channel/channel.sp"
        echo ".include $tx"
        echo ".include $run/ic.sp"
        echo
        echo "* transmitter and channel"
        echo "Xtx  $tx_pins tx_source"
        echo "Xch  txp txn inp inn channel"
        echo
        echo "* supplies, reference and controls"
        echo "Vdd   vdd_lane 0 {vdd}"
        echo "Vclk  vdd_clock 0 {vdd}"
        echo "Vdfe  vdd_dfe 0 {vdd}"
        echo "Vwrd  vdd_word 0 {vdd}"
        echo "Vbch  vddb  0 {vdd}"
        echo "Iref  vddb  ibias $iref"
        echo "Vcal  cal_short 0 0"
        echo "Vfup  force_up  0 0"
        echo "Vfdn  force_dn  0 0"
        gain_sources "$deck_gain"
        echo
        echo "* bench clocks behind 50 ohm, 20 ps edges 10 to 90 %"
        name=(ck0 ck90 ck180 ck270)
        for k in 0 1 2 3; do
            echo "Vs${name[$k]} s${name[$k]} 0 PULSE(0 {vdd} $(awk -v s="$clock_start" -v k="$k" 'BEGIN{printf "%.4e", s + k * 50e-12}') 25p 25p 75p 200p)"
            echo "Rs${name[$k]} s${name[$k]} ${name[$k]} 50"
        done
        echo
        echo "* interpolator enables and selects, threshold codes in offset binary"
        for k in 0 1 2 3; do
            local levels=(${pins[$k]})
            for b in $(seq 0 15); do echo "Vpi${k}_en$b pi${k}_en$b 0 $(code_level "${levels[$b]}")"; done
            echo "Vpi${k}_qi pi${k}_qi 0 $(code_level "${levels[16]}")"
            echo "Vpi${k}_qq pi${k}_qq 0 $(code_level "${levels[17]}")"
            for b in 0 1 2 3 4 5; do
                echo "Vup${k}_$b up${k}_$b 0 $(code_level $(((up[k] >> b) & 1)))"
                echo "Vdn${k}_$b dn${k}_$b 0 $(code_level $(((dn[k] >> b) & 1)))"
            done
        done
        echo
        echo "* lane"
        local ports="inp inn ck0 ck90 ck180 ck270 ibias cal_short force_up force_dn"
        for b in 0 1 2 3 4 5 6 7; do ports+=" gsel$b"; done
        for k in 0 1 2 3; do
            for b in $(seq 0 15); do ports+=" pi${k}_en$b"; done
            ports+=" pi${k}_qi pi${k}_qq"
        done
        for k in 0 1 2 3; do for b in 0 1 2 3 4 5; do ports+=" up${k}_$b"; done; done
        for k in 0 1 2 3; do for b in 0 1 2 3 4 5; do ports+=" dn${k}_$b"; done; done
        for b in $(seq 0 15); do ports+=" data$b"; done
        ports+=" clk_word vdd_lane vdd_clock vdd_dfe vdd_word 0"
        echo "Xlane $ports rx_lane" | fold -s -w 88 | sed '2,$s/^/+ /'
        local i=0 s
        for k in 0 1 2 3; do
            for s in up dn; do
                echo "+ dvtp_${s}${k}=${dvt[$i]} dvtn_${s}${k}=${dvt[$((i + 1))]}"
                i=$((i + 2))
            done
        done
        echo
        echo "* loads of the lane's outputs: logic inputs and wire"
        for b in $(seq 0 15); do echo "Cld$b data$b 0 {1f + cwire*wirefactor}"; done
        echo "Cldw clk_word 0 {2f + cwire*wirefactor}"
        for k in 0 1 2 3; do
            for b in $(seq 0 15); do echo "Cw_pi${k}_en$b pi${k}_en$b 0 {cwire*wirefactor}"; done
            echo "Cw_pi${k}_qi pi${k}_qi 0 {cwire*wirefactor}"
            echo "Cw_pi${k}_qq pi${k}_qq 0 {cwire*wirefactor}"
        done
        echo
        echo ".options klu"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=9"
        echo "tran 1p $tstop 0 ${step_ps}p uic"
        echo "let vsl = v(xlane.slp) - v(xlane.sln)"
        echo "let ifront = -i(vdd)"
        echo "let iclock = -i(vclk)"
        echo "let idfe = -i(vdfe)"
        echo "let iword = -i(vwrd)"
        echo "let isupply = ifront + iclock + idfe + iword"
        echo "let ph0 = v(xlane.ph0)"
        echo "let ph1 = v(xlane.ph1)"
        echo "let ph2 = v(xlane.ph2)"
        echo "let ph3 = v(xlane.ph3)"
        printf '%s\n' "$@"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# ----------------------------------------------------------------------------
# Initial conditions from the front end's operating point
# ----------------------------------------------------------------------------

# The flip-flops' dynamic nodes leave the whole lane without a reliable
# operating point (it failed at ff), so the lane starts with uic. The
# transmitter, channel, termination, bias and CTLE stages are solved alone
# here, with the same instance lines as rx_lane, and their node voltages
# become the lane's initial conditions. The coupling capacitors and the bias
# filters thus start at their final charge, and the clock path and logic
# power up from 0 V.
front_end_op "$run/op" "$header" "$netlist" "$root/spice/rx_lane.sp" \
    ".include $run/channel/channel.sp" ".include $run/lane/tx.sp" \
    "Xtx  txp txn tx_source" "Xch  txp txn inp inn channel"
[ "$(grep -c ' = ' "$run/op/nodes.txt")" -gt 100 ] || { echo "lane.sh: no operating point in $run/op/nodes.txt" >&2; exit 1; }
awk -v lane="ibias vbn vcm tp tn c1p c1n slp sln" '
    BEGIN { n = split(lane, names, " "); for (i = 1; i <= n; i++) own[names[i]] = 1 }
    $2 != "=" || $1 ~ /#/ || $1 ~ /^i\(/ { next }
    { node = $1; sub(/^v\(/, "", node); sub(/\)$/, "", node) }
    node ~ /^(xtx|xch)\./ || node ~ /^(txp|txn|inp|inn)$/ { printf ".ic v(%s)=%s\n", node, $3; next }
    node in own || node ~ /^x(bias|term|ctle1|ctle2)\./ { printf ".ic v(xlane.%s)=%s\n", node, $3 }
' "$run/op/nodes.txt" > "$run/ic.sp"
grep -q 'v(xlane.vbn)=' "$run/ic.sp" && grep -q 'v(inp)=' "$run/ic.sp" \
    || { echo "lane.sh: initial conditions lack vbn or the pads" >&2; exit 1; }
slicer_cm=$(slicer_common_mode "$run/op/nodes.txt")
echo "slicer_cm_v = $slicer_cm"

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

# Front-end decks of benches/frontend in a folder of their own, at gain code
# GAIN (3 unless given)
front_end_run() {
    local deck=$1 dir=$2 pattern=${3:-} bits=${4:-} gain=${5:-3}
    mkdir -p "$dir/channel"
    cp "$root/benches/frontend/$deck.sp" "$dir/"
    sed "s/^\.param gain_code=3\$/.param gain_code=$gain/" "$root/benches/frontend/front_end.sp" > "$dir/front_end.sp"
    grep -qx ".param gain_code=$gain" "$dir/front_end.sp" \
        || { echo "lane.sh: no gain code line in $dir/front_end.sp" >&2; return 1; }
    cp "$header" "$dir/header.spice"
    cp "$netlist" "$dir/netlist.spice"
    cp "$run/channel/channel.sp" "$dir/channel/"
    if [ -n "$pattern" ]; then
        "$bin/miyori" tx --pattern "$pattern" --bits "$bits" --leadin 20 --seed 1 --no-jitter \
            --out "$dir/tx.sp" > "$dir/tx.log"
    fi
    # the PRBS deck stops 20 UI after the last bit rather than at its own 16 ns
    if [ "$deck" = prbs ]; then
        local stop
        stop=$(awk -v n="$bits" 'BEGIN {printf "%.3fn", (20 + n + 20) * 0.05}')
        sed -i "s/16n/$stop/g" "$dir/prbs.sp"
    fi
    run_ngspice "$dir/$deck.sp" "$dir/$deck.log"
}

trip() {
    local index=$1 name=${slicers[$1]}
    TRIP_CM=$slicer_cm bash "$root/benches/slicer/trip.sh" "$header" "$netlist" \
        "${dvt[$((2 * index))]}" "${dvt[$((2 * index + 1))]}" "$run/trip/$name"
}

# Pulse response at the slicer input in the lane deck, each phase on code 16k.
# The edges of ph0 .. ph3 there give the clock path delay in the lane's load.
# A second run sends the pulse with the transmitter's legs swapped, and the
# pulse is half the difference of the two, because the slicers' clock
# feedthrough and kickback at the slicer input, a few mV, are the same in both.
pulse_codes=(0 16 32 48)
pulse_pins=()
for code in "${pulse_codes[@]}"; do pulse_pins+=("$("$bin/miyori" pins --code "$code")"); done
pulse_stop=$(awk -v t="$pulse_bit" -v n="$pulse_bits" -v u="$ui" 'BEGIN{printf "%.4e", t + n * u}')
mkdir -p "$run/pulse_neg"
write_deck "$run/pulse/pulse.sp" "$run/pulse/tx.sp" "$pulse_stop" "${pulse_pins[@]}" 32 32 32 32 32 32 32 32 \
    "wrdata $run/pulse/plus.txt vsl" \
    "wrdata $run/pulse/clocks.txt ph0 ph1 ph2 ph3"
tx_pins="txn txp" write_deck "$run/pulse_neg/pulse.sp" "$run/pulse/tx.sp" "$pulse_stop" "${pulse_pins[@]}" \
    32 32 32 32 32 32 32 32 "wrdata $run/pulse_neg/minus.txt vsl"

# Slicer noise by both methods in one job, because the transient run places
# its input levels and sample spacing from the estimate. It takes up0's
# mismatch, as the trip run of up0 does.
slicer_noise_runs() {
    local estimate=$run/slicer_noise/estimate.log
    mkdir -p "$run/slicer_noise"
    bash "$root/benches/lane/slicer_noise.sh" "$header" "$netlist" "$slicer_cm" "$temp" "$run/slicer_noise" \
        > "$estimate" || return 1
    cat "$estimate"
    local placement integration
    placement=$(figure slicer_noise_mv_rms "$estimate") || return 1
    integration=$(figure integration_ps "$estimate") || return 1
    bash "$root/benches/lane/slicer_noise_transient.sh" "$header" "$netlist" "$slicer_cm" "$temp" \
        "${dvt[0]}" "${dvt[1]}" "$placement" "$integration" "$run/slicer_noise_transient"
}

lane_pulse() { run_ngspice "$run/pulse/pulse.sp" "$run/pulse/pulse.log"; }
lane_pulse_neg() { run_ngspice "$run/pulse_neg/pulse.sp" "$run/pulse_neg/pulse.log"; }

# Jobs by weight, the weight being the ngspice processes a job runs at once.
# Each job runs eight nice levels below the bench, level with the block
# benches, so that the model benches share the cores evenly with the lanes'
# block runs while the lanes' transients and the flows keep theirs.
block_nice=8
declare -A job_name job_weight
running=0
failed=()
reap() {
    local pid=""
    if wait -n -p pid; then :; else failed+=("${job_name[$pid]}"); fi
    running=$((running - job_weight[$pid]))
}
start() {
    local weight=$1 name=$2; shift 2
    (( weight > jobs )) && weight=$jobs
    while (( running > 0 && running + weight > jobs )); do reap; done
    ( renice --relative "$block_nice" -p "$BASHPID" > /dev/null && "$@" ) > "$run/logs/$name.log" 2>&1 &
    job_name[$!]=$name
    job_weight[$!]=$weight
    running=$((running + weight))
}

# The threshold reach must hold for every slicer that calibration can meet,
# so the lane bench also takes the offsets before trim of the slicer bench's
# 32 seeded slicers at this corner (design review OP-1). That job was the
# last to end, 11 minutes after it started in the CI run of commit 141af25,
# so it starts first, and the phase curve then takes two decks at a time.
phase_jobs=$(( jobs < 3 ? jobs : 3 ))
if [ "$mode" = lane ]; then
    seed_jobs=$(( jobs < 2 ? jobs : 2 ))
    start "$seed_jobs" seed_offsets env SIGNOFF_DIR="$run/seed_offsets" OFFSET_JOBS="$seed_jobs" \
        OFFSET_STAGE=before bash "$root/benches/slicer/offsets.sh"
    phase_jobs=$(( jobs < 2 ? jobs : 2 ))
fi

# The phase curve's three decks start next. Its down curve and glitch sweeps
# are the pi bench's. The two slicer noise runs follow each other in one job
# of about four CPU minutes, and the clock path's jitter takes about a minute
# and a half.
start "$phase_jobs" phase env PHASE_JOBS="$phase_jobs" \
    bash "$root/benches/clock/phase.sh" --curve-only "$header" "$netlist" "$run/phase"
start 1 slicer_noise slicer_noise_runs
start 1 clock_jitter bash "$root/benches/clock/clock_jitter.sh" "$header" "$netlist" "$temp" "$run/clock_jitter"
start 1 lane_pulse lane_pulse
start 1 lane_pulse_neg lane_pulse_neg
if [ "$mode" = model ]; then
    start 1 front_end_prbs front_end_run prbs "$run/linear/prbs" prbs7 "$linear_bits"
fi
for index in "${!slicers[@]}"; do start 1 "trip_${slicers[$index]}" trip "$index"; done
# Front-end pulse at each gain code. The lane's pulse pair above is taken
# at the reference code alone, because a whole-lane pulse costs about 100
# CPU s, and the other codes add the front end's change to it. Code 3's run
# also serves the superposition check.
for code in $(seq 0 7); do
    start 1 "gain_pulse_$code" front_end_run pulse "$run/gain/code$code" pulse 60 "$code"
done
start 1 noise front_end_run noise "$run/noise"
start 1 startup front_end_run startup "$run/startup"

while (( running > 0 )); do reap; done
if [ "${#failed[@]}" -gt 0 ]; then
    for name in "${failed[@]}"; do echo "== $name"; tail -n 5 "$run/logs/$name.log"; done
    echo "lane.sh: block runs failed: ${failed[*]}" >&2
    exit 1
fi
echo "block_runs_s = $(( $(date +%s) - started ))"

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

: > "$run/trip/trips.txt"
for name in "${slicers[@]}"; do
    log=$run/logs/trip_$name.log
    echo "$name $(figure offset_mv "$log") $(figure dac_step_mv "$log") $(figure aperture_ps "$log")" \
        >> "$run/trip/trips.txt"
done
awk '{printf "slicer_%s_offset_mv = %s\nslicer_%s_step_mv = %s\nslicer_%s_aperture_ps = %s\n", $1, $2, $1, $3, $1, $4}' \
    "$run/trip/trips.txt"

"$bin/miyori" difference --plus "$run/pulse/plus.txt" --minus "$run/pulse_neg/minus.txt" --column vsl \
    --out "$run/pulse/pulse.txt"
"$bin/miyori" pulse --wave "$run/pulse/pulse.txt" --column vsl --t0 "$pulse_bit" > "$run/pulse/figures.log"
h0=$(figure h0_mv "$run/pulse/figures.log")
h1=$(figure h1_mv "$run/pulse/figures.log")
baseline=$(figure baseline_mv "$run/pulse/figures.log")
echo "h0_mv = $h0"
echo "h1_mv = $h1"
awk -v h="$h1" 'BEGIN {printf "h1_abs_mv = %.3f\n", h < 0 ? -h : h}'
grep -E '^(h2_mv|hm1_mv) = ' "$run/pulse/figures.log" || true
grep -E '^[a-z_0-9]+ = ' "$run/logs/phase.log" | sed 's/^pi_//; s/^/pi_/' || true

# clock path: lane edges of ph0 .. ph3 against the interpolator's own curve
settled=$(awk -v t="$pulse_bit" -v u="$ui" 'BEGIN{printf "%.4e", t + 6 * u}')
"$bin/miyori" shift --phase "$run/phase/phase.txt" --wave "$run/pulse/clocks.txt" --codes 0,16,32,48 \
    --vdd "$vdd" --clock-edge-s "$clock_edge" --from "$settled" | tee "$run/pulse/shift.log"
shift_ps=$(figure clock_path_shift_ps "$run/pulse/shift.log")

# front-end pulses of the gain codes, all from one transmitter
fe_pulse_bit=$(figure first_bit_s "$run/gain/code3/tx.log")
for code in $(seq 0 7); do
    cmp -s "$run/gain/code$code/tx.sp" "$run/gain/code3/tx.sp" \
        || { echo "lane.sh: the front-end pulse of gain code $code had another transmitter" >&2; exit 1; }
done

# superposition of the front end's own pulse at code 3 on a full-swing PRBS
# run, a figure of the model bench alone
if [ "$mode" = model ]; then
    fe_first_bit=$(figure first_bit_s "$run/linear/prbs/tx.log")
    "$bin/miyori" pulse --wave "$run/gain/code3/out.dat" --column out --t0 "$fe_pulse_bit" \
        > "$run/gain/code3/figures.log"
    "$bin/miyori" superpose --pulse-wave "$run/gain/code3/out.dat" --prbs-wave "$run/linear/prbs/out.dat" \
        --column out --bits "$run/linear/prbs/tx.bits" \
        --pulse-launch-s "$(awk -v t="$fe_pulse_bit" -v u="$ui" 'BEGIN{printf "%.6e", t - u / 2}')" \
        --from "$(awk -v t="$fe_first_bit" -v u="$ui" 'BEGIN{printf "%.6e", t - u / 2}')" \
        --h0-mv "$(figure h0_mv "$run/gain/code3/figures.log")"

    # CTLE drain-source voltages over the same full-swing run, each figure of
    # prbs_figures required. The headroom figures (Vds less vdsat of each
    # tail and pair) are printed where the front-end run has them, until they
    # join prbs_figures.
    headroom_figures=(ctle1_tail_headroom_mv ctle1_pair_headroom_mv ctle2_tail_headroom_mv ctle2_pair_headroom_mv)
    prbs_figures=(ctle2_vds_min_v ctle2_vdsat_v ctle2_triode_pct)
    for name in "${prbs_figures[@]}"; do
        value=$(figure "$name" "$run/linear/prbs/prbs.log")
        echo "$name = $value"
    done
    for name in "${headroom_figures[@]}"; do
        [[ " ${prbs_figures[*]} " == *" $name "* ]] && continue
        if value=$(figure "$name" "$run/linear/prbs/prbs.log" 2> /dev/null); then echo "$name = $value"; fi
    done
fi

# front-end noise split by source, each group through the slicer's window
window=$(figure integration_ps "$run/logs/slicer_noise.log")
awk -v out="$run/noise" -f "$root/benches/frontend/noise_split.awk" "$run/noise/noise_devices.raw"
noise_groups=(termination switches ctle1_load ctle1_pair ctle1_tail ctle2_load ctle2_pair ctle2_tail bias slicer_load)
: > "$run/noise/split.txt"
for group in "${noise_groups[@]}"; do
    "$bin/miyori" noise --wave "$run/noise/noise_$group.dat" --from-hz "$noise_from" --to-hz "$noise_to" \
        --window-ps "$window" > "$run/noise/split_$group.log"
    value=$(figure noise_mv_rms "$run/noise/split_$group.log")
    echo "$group $value" >> "$run/noise/split.txt"
done
awk '{rms[NR] = $2; name[NR] = $1; sum += $2 ^ 2}
     END {for (i = 1; i <= NR; i++) printf "front_end_noise_%s_mv_rms = %.4f\nfront_end_noise_%s_pct = %.1f\n",
          name[i], rms[i], name[i], 100 * rms[i] ^ 2 / sum}' "$run/noise/split.txt"

# The bias must reach the operating point's state from a supply ramp,
# because the constant-gm loop also holds at zero current.
startup_cm=$(figure cm_out_v "$run/startup/startup.log")
echo "startup_slicer_cm_v = $startup_cm"
awk -v a="$startup_cm" -v b="$slicer_cm" 'BEGIN {exit (a - b > 0.01 || b - a > 0.01)}' \
    || { echo "lane.sh: the front end settles at $startup_cm V after a supply ramp, not at $slicer_cm V" >&2; exit 1; }

# noise: the slicer's own by the seeded transient, and the front end's through
# the slicer's integration window
grep -E '^[a-z_0-9]+ = ' "$run/logs/slicer_noise.log"
slicer_transient=$(figure slicer_noise_transient_mv_rms "$run/logs/slicer_noise.log")
slicer_error=$(figure slicer_noise_transient_error_mv "$run/logs/slicer_noise.log")
integration=$(figure integration_ps "$run/logs/slicer_noise.log")

# The fit takes the transient figure at its upper standard error, because the
# opening at ss moved by 0.04 UI over one standard error of it.
slicer_noise=$(awk -v t="$slicer_transient" -v e="$slicer_error" 'BEGIN {
    if (!(t > 0) || !(e >= 0)) exit 1; printf "%.4f", t + e }') \
    || { echo "lane.sh: no usable transient slicer noise figure" >&2; exit 1; }
echo "slicer_noise_fit_mv_rms = $slicer_noise"
"$bin/miyori" noise --wave "$run/noise/out.dat" --from-hz "$noise_from" --to-hz "$noise_to" \
    --window-ps "$integration" | sed 's/^/front_end_/' \
    | tee "$run/noise/figures.log"
noise=$(figure front_end_noise_mv_rms "$run/noise/figures.log")

# random jitter of the receiver's clock path at the slicer clock
grep -E '^clock_jitter_[a-z_0-9]+ = ' "$run/logs/clock_jitter.log"
jitter=$(figure clock_jitter_ps_rms "$run/logs/clock_jitter.log")

# ----------------------------------------------------------------------------
# Fit and training on the model
# ----------------------------------------------------------------------------

gain_waves=$(for code in $(seq 0 7); do echo "$run/gain/code$code/out.dat"; done | paste -sd,)

# ck0's source crosses vdd/2 at clock_edge + 200 j ps. Bit m of the lane's
# PRBS is launched half a UI before its centre, first_bit + m UI.
clock_to_bit=$(awk -v c="$clock_edge" -v f="$first_bit" -v u="$ui" 'BEGIN {
    d = 1e12 * (c - (f - u / 2)); d -= 200 * int(d / 200); if (d < 0) d += 200; printf "%.3f", d }')
"$bin/miyori" fit --corner "$corner" --pulse-wave "$run/pulse/pulse.txt" --column vsl \
    --pulse-launch-s "$(awk -v t="$pulse_bit" -v u="$ui" 'BEGIN{printf "%.6e", t - u / 2}')" \
    --baseline-mv "$baseline" --phase "$run/phase/phase.txt" --shift-ps "$shift_ps" \
    --trips "$run/trip/trips.txt" --clock-to-bit-ps "$clock_to_bit" --noise-mv "$noise" \
    --slicer-noise-mv "$slicer_noise" --h0-mv "$h0" --h1-mv "$h1" --integration-ps "$integration" \
    --clock-jitter-ps "$jitter" --gain-waves "$gain_waves" --gain-column out \
    --gain-launch-s "$(awk -v t="$fe_pulse_bit" -v u="$ui" 'BEGIN{printf "%.6e", t - u / 2}')" \
    --gain-reference "$deck_gain" --out "$run/fit.txt" > "$run/model/fit.log"
echo "clock_to_bit_ps = $clock_to_bit"
grep -E '^gain_code[0-7]_h[01]_mv = ' "$run/model/fit.log"

"$bin/miyori-link" train --fit "$run/fit.txt" --out "$run/model" --bits "$run/lane/tx.bits" \
    > "$run/model/train.log" 2> "$run/model/train.err" \
    || { cat "$run/model/train.err" >&2; echo "lane.sh: miyori-link train failed" >&2; exit 1; }

# In the lane bench the transistor eye owns eye_height_mv and eye_width_ui,
# so the model's figures are printed there with a model_ prefix.
prefix=
[ "$mode" = lane ] && prefix=model_
grep -E '^[a-z_0-9]+ = ' "$run/model/train.log" | sed "s/^/$prefix/"

model_figures=(done fail cause train_us opening_ui eye_height_mv eye_width_ui h1_code h1_trained_phase_mv
               h1_pulse_mv scan_centre_code scan_centre_mv scan_left_code scan_right_code)
for k in 0 1 2 3; do model_figures+=("pi_code$k" "pi_en$k" "pi_qi$k" "pi_qq$k" "dac_up$k" "dac_dn$k"); done
# A failed training prints no train_us, so its outcome is read first.
for name in done fail cause; do figure "$name" "$run/model/train.log" > /dev/null || exit 1; done
[ "$(figure done "$run/model/train.log")" = 1 ] && [ "$(figure fail "$run/model/train.log")" = 0 ] \
    || { echo "lane.sh: training on the model ended without done, cause $(figure cause "$run/model/train.log")" >&2; exit 1; }
for name in "${model_figures[@]}"; do figure "$name" "$run/model/train.log" > /dev/null || exit 1; done

# gain code that the logic chose, and the cursors of its pulse
trained_gain=$(bash "$root/benches/lane/gain_code.sh" "$mode" "$run/model/train.log" "$run/fit.txt") || exit 1
if [ "$mode" = lane ] || ! grep -qE '^gain_code = ' "$run/model/train.log"; then
    echo "gain_code = $trained_gain"
fi
trained_h0=$(figure "gain_code${trained_gain}_h0_mv" "$run/model/fit.log")
trained_h1=$(figure "gain_code${trained_gain}_h1_mv" "$run/model/fit.log")
echo "trained_h0_mv = $trained_h0"
echo "trained_h1_mv = $trained_h1"

# codes that the logic drives
pi=() up=() dn=() pins=()
for k in 0 1 2 3; do
    pi+=("$(figure "pi_code$k" "$run/model/train.log")")
    up+=("$(figure "dac_up$k" "$run/model/train.log")")
    dn+=("$(figure "dac_dn$k" "$run/model/train.log")")
    en=$(figure "pi_en$k" "$run/model/train.log")
    qi=$(figure "pi_qi$k" "$run/model/train.log")
    qq=$(figure "pi_qq$k" "$run/model/train.log")
    levels=""
    for b in $(seq 0 15); do levels+="$(((en >> b) & 1)) "; done
    levels+="$qi $qq"
    pins+=("$levels")
    # the pins must be what code pi_code decodes to
    [ "$levels" = "$("$bin/miyori" pins --code "${pi[$k]}" | sed 's/ *$//')" ] \
        || { echo "lane.sh: phase $k's enables and selects are not those of code ${pi[$k]}" >&2; exit 1; }
done
clamped=0
for code in "${up[@]}" "${dn[@]}"; do
    if [ "$code" -le 0 ] || [ "$code" -ge 63 ]; then clamped=$((clamped + 1)); fi
done
echo "clamped_codes = $clamped"
[ "$clamped" -eq 0 ] || { echo "lane.sh: $clamped threshold codes at 0 or 63" >&2; exit 1; }

if [ "$mode" = model ]; then
    "$bin/miyori" reach --trips "$run/trip/trips.txt" --h1-mv "$trained_h1" \
        --height-mv "$(figure eye_height_mv "$run/model/train.log")" | grep ' = '
    echo "bench_wall_s = $(( $(date +%s) - started ))"
    exit 0
fi

# ----------------------------------------------------------------------------
# Whole transistor lane with PRBS-7 on the trained codes
# ----------------------------------------------------------------------------

deck_gain=$trained_gain
lane_stop=$(awk -v t="$first_bit" -v n="$prbs_bits" -v u="$ui" 'BEGIN{printf "%.4e", t + n * u}')
write_deck "$run/lane/lane.sp" "$run/lane/tx.sp" "$lane_stop" "${pins[@]}" "${up[@]}" "${dn[@]}" \
    "wrdata $run/lane/data.txt v(clk_word) $(for b in $(seq 0 15); do printf 'v(data%d) ' "$b"; done)" \
    "wrdata $run/lane/clocks.txt ph0 ph1 ph2 ph3 v(clk_word)" \
    "wrdata $run/lane/eye.txt vsl" \
    "wrdata $run/lane/supply.txt isupply ifront iclock idfe iword"
TIMEFORMAT=%U
if ! { time run_ngspice "$run/lane/lane.sp" "$run/lane/lane.log" 2> "$run/lane/ngspice.err"; } 2> "$run/lane/cpu.txt"; then
    cat "$run/lane/ngspice.err" >&2
    exit 1
fi
cpu=$(tail -n 1 "$run/lane/cpu.txt")
echo "lane_step_ps = $step_ps"
echo "lane_cpu_s = $cpu"
awk -v c="$cpu" -v n="$((leadin_bits + prbs_bits))" 'BEGIN{printf "lane_cpu_s_per_bit = %.2f\n", c / n}'

# ----------------------------------------------------------------------------
# Figures of the transistor lane
# ----------------------------------------------------------------------------

# The eye applies the trained h1, in DAC steps of the lane's mean step.
h1_code=$(figure h1_code "$run/model/train.log")
eye_h1=$(awk -v c="$h1_code" '{s += $3; n++} END {printf "%.3f", c * s / n}' "$run/trip/trips.txt")
echo "eye_h1_mv = $eye_h1"
settle=$(awk -v t="$first_bit" -v u="$ui" 'BEGIN{printf "%.4e", t + 20 * u}')
"$bin/miyori" words --wave "$run/lane/data.txt" --vdd "$vdd" --from "$first_bit" \
    --out "$run/lane/received.txt"
"$bin/miyori" compare --sent "$run/lane/tx.bits" --received "$run/lane/received.txt" --count 127
"$bin/miyori" eye --wave "$run/lane/eye.txt" --column vsl --bits "$run/lane/tx.bits" --h1 "$eye_h1" \
    --from "$settle" --dump "$run/lane/eye_dump.txt" | tee "$run/lane/eye.log"
"$bin/miyori" launch --wave "$run/lane/data.txt" --vdd "$vdd" --from "$settle"

periods=$(awk -v a="$first_bit" -v b="$lane_stop" -v w="$word" 'BEGIN{printf "%d", (b - a) / w}')
energy_stop=$(awk -v a="$first_bit" -v n="$periods" -v w="$word" 'BEGIN{printf "%.6e", a + n * w}')
"$bin/miyori" energy --wave "$run/lane/supply.txt" --column isupply --vdd "$vdd" \
    --from "$first_bit" --to "$energy_stop" --bitrate 2e10 --iref "$iref"
for block in front clock dfe word; do
    reference=0
    [ "$block" = front ] && reference=$iref
    "$bin/miyori" energy --wave "$run/lane/supply.txt" --column "i$block" --vdd "$vdd" \
        --from "$first_bit" --to "$energy_stop" --bitrate 2e10 --iref "$reference" | sed "s/^/${block}_/"
done

# model against transistors, threshold reach on the transistor eye. The
# transistor lane is silent in transient, so the margin scan that is compared
# with its eye is rerun on the same training without the model's noise.
mkdir -p "$run/model_quiet"
"$bin/miyori-link" train --fit "$run/fit.txt" --out "$run/model_quiet" --bits "$run/lane/tx.bits" --quiet-scan \
    > "$run/model_quiet/train.log" 2> "$run/model_quiet/train.err" \
    || { cat "$run/model_quiet/train.err" >&2; echo "lane.sh: quiet miyori-link train failed" >&2; exit 1; }
for name in pi_code0 dac_up0 dac_dn0; do
    [ "$(figure "$name" "$run/model_quiet/train.log")" = "$(figure "$name" "$run/model/train.log")" ] \
        || { echo "lane.sh: the quiet run trained to other codes" >&2; exit 1; }
done
[ "$(bash "$root/benches/lane/gain_code.sh" lane "$run/model_quiet/train.log" "$run/fit.txt")" = "$trained_gain" ] \
    || { echo "lane.sh: the quiet run trained to another gain code" >&2; exit 1; }
for name in scan_centre_mv scan_left_code scan_right_code; do
    echo "quiet_$name = $(figure "$name" "$run/model_quiet/train.log")"
done
"$bin/miyori" agree --model "$run/model_quiet/train.log" --eye "$run/lane/eye.log" --dump "$run/lane/eye_dump.txt" \
    --fit "$run/fit.txt"
grep -E '^(offset_mv|samples) = ' "$run/logs/seed_offsets.log" | sed 's/^/seed_/'
"$bin/miyori" reach --trips "$run/trip/trips.txt" --h1-mv "$trained_h1" \
    --height-mv "$(figure eye_height_mv "$run/lane/eye.log")" --offsets "$run/seed_offsets/slicers.txt" | grep ' = '
echo "bench_wall_s = $(( $(date +%s) - started ))"
