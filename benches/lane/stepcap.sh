#!/usr/bin/env bash
# ============================================================================
# stepcap.sh   lane rerun at another step cap, compared
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

argument_count 2 $# "usage: stepcap.sh LANE_RUNDIR STEP_PS"
source_run=$(realpath "$1")
step=$2
# the step goes into a tran line and a folder name, so a plain decimal only
[[ "$step" =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "stepcap.sh: step '$step' is not a number of ps" >&2; exit 2; }
require_tool stepcap.sh "$bin/miyori"
first=$source_run/lane
[ -r "$source_run/command.log" ] || { echo "stepcap.sh: $source_run/command.log is missing" >&2; exit 1; }
for file in lane.sp tx.sp tx.bits clocks.txt data.txt eye.txt supply.txt eye.log cpu.txt; do
    [ -r "$first/$file" ] || { echo "stepcap.sh: $first/$file is missing" >&2; exit 1; }
done
vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ {sub(/^vdd=/, "", $2); print $2}' \
    "$(awk '$1 == ".include" {print $2; exit}' "$first/lane.sp")")
[ -n "$vdd" ] || { echo "stepcap.sh: no vdd in the lane's header" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Same deck, codes and initial conditions at the new cap
# ----------------------------------------------------------------------------

second=$source_run/lane_step$step
second=$(run_folder "$second")
cp "$first/tx.bits" "$first/tx.sp" "$second/"
sed -e "s|^tran 1p \([^ ]*\) 0 [0-9.]*p uic|tran 1p \1 0 ${step}p uic|" -e "s|$first/|$second/|g" \
    "$first/lane.sp" > "$second/lane.sp"
grep -q "^tran 1p .* 0 ${step}p uic" "$second/lane.sp" || { echo "stepcap.sh: no tran line to change" >&2; exit 1; }
TIMEFORMAT=%U
if ! { time run_ngspice "$second/lane.sp" "$second/lane.log" 2> "$second/ngspice.err"; } 2> "$second/cpu.txt"; then
    cat "$second/ngspice.err" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures of both runs
# ----------------------------------------------------------------------------

first_bit=$(awk '!/^#/ {print $3 - 0; exit}' "$first/tx.bits")
settle=$(awk -v t="$first_bit" 'BEGIN {printf "%.4e", t + 20 * 50e-12}')
stop=$(awk 'NR > 1 {t = $1} END {print t}' "$first/supply.txt")
periods=$(awk -v a="$first_bit" -v b="$stop" 'BEGIN {printf "%d", (b - a) / 800e-12}')
energy_stop=$(awk -v a="$first_bit" -v n="$periods" 'BEGIN {printf "%.6e", a + n * 800e-12}')
h1=$(figure eye_h1_mv "$source_run/command.log")
for dir in "$first" "$second"; do
    {
        "$bin/miyori" words --wave "$dir/data.txt" --vdd "$vdd" --from "$first_bit" --out "$dir/received.txt"
        "$bin/miyori" compare --sent "$dir/tx.bits" --received "$dir/received.txt" --count 127
        "$bin/miyori" eye --wave "$dir/eye.txt" --column vsl --bits "$dir/tx.bits" --h1 "$h1" --from "$settle"
        "$bin/miyori" launch --wave "$dir/data.txt" --vdd "$vdd" --from "$settle"
        "$bin/miyori" energy --wave "$dir/supply.txt" --column isupply --vdd "$vdd" \
            --from "$first_bit" --to "$energy_stop" --bitrate 2e10 --iref 50e-6
        echo "lane_cpu_s = $(tail -n 1 "$dir/cpu.txt")"
    } > "$dir/stepcap.log"
done
# Words before the lock hold the idle lead-in's undecided bits, so the streams
# are compared from the first bit that the PRBS check compares.
settle_bits=$(figure prbs_settle_bits "$first/stepcap.log")
[ "$settle_bits" = "$(figure prbs_settle_bits "$second/stepcap.log")" ] || { echo "stepcap.sh: the runs lock at different bits" >&2; exit 1; }
differing=$(paste -d ' ' <(tr -d ' \n' < "$first/received.txt" | cut -c "$((settle_bits + 1))-") \
                         <(tr -d ' \n' < "$second/received.txt" | cut -c "$((settle_bits + 1))-") | awk '{
    n = length($1) < length($2) ? length($1) : length($2)
    d = (length($1) != length($2))
    for (i = 1; i <= n; i++) d += substr($1, i, 1) != substr($2, i, 1)
    print d }')
"$bin/miyori" edges --first "$first/clocks.txt" --second "$second/clocks.txt" \
    --columns ph0,ph1,ph2,ph3,clk_word --vdd "$vdd" --from "$first_bit" > "$second/edges.log"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

echo "differing_bits_after_lock = $differing"
cat "$second/edges.log"
for name in prbs_errors eye_height_mv eye_width_ui data_launch_min_ps data_launch_max_ps energy_pj_per_bit lane_cpu_s; do
    a=$(figure "$name" "$first/stepcap.log")
    b=$(figure "$name" "$second/stepcap.log")
    awk -v n="$name" -v a="$a" -v b="$b" 'BEGIN {
        d = b - a; p = (a != 0) ? 100 * d / a : 0
        printf "%-20s %12.4f %12.4f %10.4f %8.2f %%\n", n, a, b, d, p }'
done | tee "$second/comparison.txt"
