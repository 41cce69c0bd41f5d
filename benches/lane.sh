#!/usr/bin/env bash
# ============================================================================
# lane.sh   lane bench: block runs, codes, transistor lane
# ============================================================================
set -euo pipefail

mode=${1:?usage: lane.sh lane}
[ "$mode" = lane ] || { echo "lane.sh: unknown mode '$mode'" >&2; exit 2; }

root=$(pwd)
bin=$root/build/bin
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}

for tool in miyori lanetool; do
    [ -x "$bin/$tool" ] || { echo "lane.sh: $bin/$tool is missing, run make model" >&2; exit 1; }
done
[ -r "$header" ] && [ -r "$netlist" ] || { echo "lane.sh: header or netlist unreadable" >&2; exit 1; }
source "$root/benches/lib/spice.sh"

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

ui=50e-12
word=800e-12
leadin_bits=12            # clocks and dividers start at zero differential
prbs_bits=216             # channel and demux latency, 24-bit lock window, 127 compared bits
pulse_bits=25
clock_start=100e-12       # ck0's first ramp starts here
clock_edge=112.5e-12      # and crosses vdd/2 here
iref=50e-6

mkdir -p "$run/channel" "$run/pulse" "$run/trip" "$run/phase" "$run/lane"
spiceinit "$run"

# ----------------------------------------------------------------------------
# Channel, transmitter and mismatch
# ----------------------------------------------------------------------------

"$bin/miyori" channel --out "$run/channel" > "$run/channel/channel.log"
"$bin/miyori" tx --pattern pulse --bits "$pulse_bits" --leadin "$leadin_bits" --seed 1 \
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

# write_deck FILE TX TSTOP PI(4) UP(4) DN(4) SAVE...
write_deck() {
    local file=$1 tx=$2 tstop=$3; shift 3
    local pi=("${@:1:4}") up=("${@:5:4}") dn=("${@:9:4}"); shift 12
    local k b g
    {
        echo "* miyori-rx lane, corner ${SIGNOFF_CORNER:-}"
        echo ".include $header"
        echo ".include $netlist"
        for level in rx_phase demux rx_lane; do echo ".include $root/spice/$level.sp"; done
        echo ".include $run/channel/channel.sp"
        echo ".include $tx"
        echo ".include $run/ic.sp"
        echo
        echo "* transmitter and channel"
        echo "Xtx  txp txn tx_source"
        echo "Xch  txp txn inp inn channel"
        echo
        echo "* supplies, reference and controls"
        echo "Vdd   vdd_lane 0 {vdd}"
        echo "Vbch  vddb  0 {vdd}"
        echo "Iref  vddb  ibias $iref"
        echo "Vcal  cal_short 0 0"
        echo "Vfup  force_up  0 0"
        echo "Vfdn  force_dn  0 0"
        echo
        echo "* bench clocks behind 50 ohm, 20 ps edges 10 to 90 %"
        local name=(ck0 ck90 ck180 ck270)
        for k in 0 1 2 3; do
            echo "Vs${name[$k]} s${name[$k]} 0 PULSE(0 {vdd} $(awk -v s="$clock_start" -v k="$k" 'BEGIN{printf "%.4e", s + k * 50e-12}') 25p 25p 75p 200p)"
            echo "Rs${name[$k]} s${name[$k]} ${name[$k]} 50"
        done
        echo
        echo "* codes: interpolators in Gray, thresholds in offset binary"
        for k in 0 1 2 3; do
            g=$("$bin/miyori" gray --code "${pi[$k]}")
            for b in 0 1 2 3 4 5; do
                echo "Vpi${k}_$b pi${k}_$b 0 $([ "${g:$((5 - b)):1}" = 1 ] && echo '{vdd}' || echo 0)"
                echo "Vup${k}_$b up${k}_$b 0 $([ $(((up[k] >> b) & 1)) = 1 ] && echo '{vdd}' || echo 0)"
                echo "Vdn${k}_$b dn${k}_$b 0 $([ $(((dn[k] >> b) & 1)) = 1 ] && echo '{vdd}' || echo 0)"
            done
        done
        echo
        echo "* lane"
        local ports="inp inn ck0 ck90 ck180 ck270 ibias cal_short force_up force_dn"
        for k in 0 1 2 3; do for b in 0 1 2 3 4 5; do ports+=" pi${k}_$b"; done; done
        for k in 0 1 2 3; do for b in 0 1 2 3 4 5; do ports+=" up${k}_$b"; done; done
        for k in 0 1 2 3; do for b in 0 1 2 3 4 5; do ports+=" dn${k}_$b"; done; done
        for b in $(seq 0 15); do ports+=" data$b"; done
        ports+=" clk_word vdd_lane 0"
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
        echo
        echo ".options klu"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=9"
        echo "tran 1p $tstop 0 1p uic"
        echo "let vsl = v(xlane.slp) - v(xlane.sln)"
        echo "let isupply = -i(vdd)"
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
mkdir -p "$run/op"
{
    echo "* miyori-rx front end operating point, corner ${SIGNOFF_CORNER:-}"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $run/channel/channel.sp"
    echo ".include $run/lane/tx.sp"
    echo "Xtx  txp txn tx_source"
    echo "Xch  txp txn inp inn channel"
    echo "Vdd  vdd_lane 0 {vdd}"
    echo "Vbch vddb 0 {vdd}"
    echo "Iref vddb ibias $iref"
    echo "Vcal cal_short 0 0"
    awk '/^X(bias|term|ctle1|ctle2) / {$0 = " " $0 " "; gsub(/ vdd /, " vdd_lane "); gsub(/ vss /, " 0 "); sub(/^ /, ""); print}' \
        "$root/spice/rx_lane.sp"
    echo ".control"
    echo "op"
    echo "print all > $run/op/nodes.txt"
    echo ".endc"
    echo ".end"
} > "$run/op/op.sp"
run_ngspice "$run/op/op.sp" "$run/op/op.log"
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
slicer_cm=$(awk '$1 == "slp" || $1 == "sln" || $1 == "v(slp)" || $1 == "v(sln)" {sum += $3; n++} END {if (n == 2) printf "%.4f", sum / 2}' "$run/op/nodes.txt")
[ -n "$slicer_cm" ] || { echo "lane.sh: no slicer common mode in the operating point" >&2; exit 1; }
echo "slicer_cm_v = $slicer_cm"

# ----------------------------------------------------------------------------
# Block runs at this corner
# ----------------------------------------------------------------------------

# interpolator phase curve, alongside the pulse run
bash "$root/benches/clock/phase.sh" "$header" "$netlist" "$run/phase" > "$run/phase/figures.log" 2>&1 &
phase_job=$!

# pulse response at the slicer input, lane loaded by its own slicers
pulse_stop=$(awk -v t="$pulse_bit" -v n="$pulse_bits" -v u="$ui" 'BEGIN{printf "%.4e", t + n * u}')
write_deck "$run/pulse/pulse.sp" "$run/pulse/tx.sp" "$pulse_stop" 0 16 32 48 32 32 32 32 32 32 32 32 \
    "wrdata $run/pulse/pulse.txt vsl"
run_ngspice "$run/pulse/pulse.sp" "$run/pulse/pulse.log"
"$bin/miyori" pulse --wave "$run/pulse/pulse.txt" --column vsl --t0 "$pulse_bit" > "$run/pulse/figures.log"

# trip point of each lane slicer with its own mismatch, at the lane's common mode
trip() {
    local index=$1 name=${slicers[$1]}
    mkdir -p "$run/trip/$name"
    TRIP_CM=$slicer_cm bash "$root/benches/slicer/trip.sh" "$header" "$netlist" \
        "${dvt[$((2 * index))]}" "${dvt[$((2 * index + 1))]}" "$run/trip/$name" \
        > "$run/trip/$name/figures.log" 2>&1
}
status=0
trip_jobs=()
for index in "${!slicers[@]}"; do
    trip "$index" &
    trip_jobs+=($!)
    # four at a time
    if [ "${#trip_jobs[@]}" -eq 4 ]; then
        for job in "${trip_jobs[@]}"; do wait "$job" || status=1; done
        trip_jobs=()
    fi
done

for job in "${trip_jobs[@]}" $phase_job; do wait "$job" || status=1; done
if [ "$status" -ne 0 ]; then
    for log in "$run/phase/figures.log" "$run/trip/"*/figures.log; do
        [ -r "$log" ] && { echo "== $log"; tail -n 5 "$log"; }
    done
    echo "lane.sh: a block run failed" >&2
    exit 1
fi
: > "$run/trip/trips.txt"
for name in "${slicers[@]}"; do
    echo "$name $(figure offset_mv "$run/trip/$name/figures.log") $(figure dac_step_mv "$run/trip/$name/figures.log")" \
        >> "$run/trip/trips.txt"
done

h0=$(figure h0_mv "$run/pulse/figures.log")
h1=$(figure h1_mv "$run/pulse/figures.log")
peak=$(figure peak_s "$run/pulse/figures.log")
aperture=$(figure aperture_ps "$run/trip/up0/figures.log")
echo "h0_mv = $h0"
echo "h1_mv = $h1"
echo "aperture_ps = $aperture"
sed 's/^pi_//; s/^/pi_/' "$run/phase/figures.log" | grep -E '^pi_[a-z_]+ = ' || true

# ----------------------------------------------------------------------------
# Codes from the block runs
# ----------------------------------------------------------------------------

"$bin/lanetool" codes --phase "$run/phase/phase.txt" --trips "$run/trip/trips.txt" \
    --h1-mv "$h1" --peak-s "$peak" --pulse-bit-s "$pulse_bit" --first-bit-s "$first_bit" \
    --clock-edge-s "$clock_edge" --aperture-ps "$aperture" > "$run/lane/codes.log"
cat "$run/lane/codes.log"
pi=() up=() dn=()
for k in 0 1 2 3; do
    pi+=("$(figure "pi$k" "$run/lane/codes.log")")
    up+=("$(figure "up$k" "$run/lane/codes.log")")
    dn+=("$(figure "dn$k" "$run/lane/codes.log")")
done

# ----------------------------------------------------------------------------
# Whole transistor lane with PRBS-7
# ----------------------------------------------------------------------------

lane_stop=$(awk -v t="$first_bit" -v n="$prbs_bits" -v u="$ui" 'BEGIN{printf "%.4e", t + n * u}')
write_deck "$run/lane/lane.sp" "$run/lane/tx.sp" "$lane_stop" "${pi[@]}" "${up[@]}" "${dn[@]}" \
    "wrdata $run/lane/data.txt v(clk_word) $(for b in $(seq 0 15); do printf 'v(data%d) ' "$b"; done)" \
    "wrdata $run/lane/eye.txt vsl" \
    "wrdata $run/lane/supply.txt isupply"
TIMEFORMAT=%U
if ! { time run_ngspice "$run/lane/lane.sp" "$run/lane/lane.log" 2> "$run/lane/ngspice.err"; } 2> "$run/lane/cpu.txt"; then
    cat "$run/lane/ngspice.err" >&2
    exit 1
fi
cpu=$(tail -n 1 "$run/lane/cpu.txt")
echo "lane_cpu_s = $cpu"
awk -v c="$cpu" -v n="$((leadin_bits + prbs_bits))" 'BEGIN{printf "lane_cpu_s_per_bit = %.2f\n", c / n}'

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

settle=$(awk -v t="$first_bit" -v u="$ui" 'BEGIN{printf "%.4e", t + 20 * u}')
"$bin/miyori" words --wave "$run/lane/data.txt" --vdd "$vdd" --from "$first_bit" \
    --out "$run/lane/received.txt"
"$bin/miyori" compare --sent "$run/lane/tx.bits" --received "$run/lane/received.txt" --count 127
"$bin/miyori" eye --wave "$run/lane/eye.txt" --column vsl --bits "$run/lane/tx.bits" --h1 "$h1" \
    --from "$settle" --dump "$run/lane/eye_dump.txt" | tee "$run/lane/eye.log"
"$bin/lanetool" launch --wave "$run/lane/data.txt" --vdd "$vdd" --from "$settle"

periods=$(awk -v a="$first_bit" -v b="$lane_stop" -v w="$word" 'BEGIN{printf "%d", (b - a) / w}')
energy_stop=$(awk -v a="$first_bit" -v n="$periods" -v w="$word" 'BEGIN{printf "%.6e", a + n * w}')
"$bin/miyori" energy --wave "$run/lane/supply.txt" --column isupply --vdd "$vdd" \
    --from "$first_bit" --to "$energy_stop" --bitrate 2e10 --iref "$iref"

# reach of each threshold: the DAC's excursion to the eye's inner edge
height=$(figure eye_height_mv "$run/lane/eye.log")
while read -r s offset step; do
    awk -v s="$s" -v o="$offset" -v h1="$h1" -v h="$height" 'BEGIN{
        target = (substr(s, 1, 2) == "up") ? h1 : -h1
        d = target - o
        printf "reach_%s_mv = %.2f\n", s, (d < 0 ? -d : d) + h / 2 }'
done < "$run/trip/trips.txt"
