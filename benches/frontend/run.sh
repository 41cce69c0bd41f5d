#!/bin/bash
# ============================================================================
# run.sh   run one front-end deck at one corner header
# ============================================================================
# Usage: run.sh DECK HEADER WORK   (DECK is pulse, prbs, ac, noise or term)
# GAIN_CODE (0 to 7, default 3) sets rx_term's tap.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
source "$root/benches/lib/spice.sh"
deck=$1
header=$2
work=$3
miyori=${MIYORI:-$root/build/bin/miyori}

[ -f "$here/$deck.sp" ] || { echo "run.sh: no deck $deck" >&2; exit 1; }
[ -f "$header" ] || { echo "run.sh: no header $header" >&2; exit 1; }
[ -x "$miyori" ] || { echo "run.sh: $miyori is missing, run make -C model" >&2; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------
# The idle lead-in keeps the transmitter at zero differential until 1 ns, after
# the decks' bias windows (0.2 to 0.9 ns). The pulse and PRBS lengths fill
# the 4 ns and 16 ns runs.
ui=50e-12
seed=1
leadin_bits=20
pulse_bits=60
prbs_bits=254
skip_bits=20

# ----------------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------------
cp "$here/$deck.sp" "$work/"
gain_code=${GAIN_CODE:-3}
[[ "$gain_code" =~ ^[0-7]$ ]] || { echo "run.sh: GAIN_CODE must be 0 to 7" >&2; exit 2; }
sed "s/^\.param gain_code=3\$/.param gain_code=$gain_code/" "$here/front_end.sp" > "$work/front_end.sp"
grep -qx ".param gain_code=$gain_code" "$work/front_end.sp" || { echo "run.sh: no gain code line in front_end.sp" >&2; exit 1; }
cp "$header" "$work/header.spice"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    cp "$SIGNOFF_NETLIST" "$work/netlist.spice"
else
    for cell in rx_term bias_gen ctle_stage; do
        echo ".include $root/spice/$cell.sp"
    done > "$work/netlist.spice"
fi
spiceinit "$work"

# ----------------------------------------------------------------------------
# Channel and transmitter
# ----------------------------------------------------------------------------
case $deck in
    pulse|prbs|ac|noise)
        mkdir -p "$work/channel"
        "$miyori" channel --out "$work/channel" > "$work/channel.log" 2>&1 ||
            { echo "run.sh: miyori channel failed" >&2; exit 1; } ;;
esac
case $deck in
    pulse) pattern=pulse bits=$pulse_bits ;;
    prbs)  pattern=prbs7 bits=$prbs_bits ;;
    *)     pattern= ;;
esac
if [ -n "$pattern" ]; then
    rm -f "$work/tx.sp" "$work/tx.bits"
    "$miyori" tx --pattern "$pattern" --bits "$bits" --leadin "$leadin_bits" --seed "$seed" \
        --out "$work/tx.sp" > "$work/tx.log"
    first_bit=$(figure first_bit_s "$work/tx.log")
fi

# h1 for the eye comes from the pulse response at the same corner, as in the
# lane bench. The first bits at the slicers follow the idle lead-in rather than
# data, so the eye starts skip_bits after the pulse peak.
if [ "$deck" = prbs ]; then
    mkdir -p "$work/pulse"
    bash "$here/run.sh" pulse "$header" "$work/pulse" > "$work/pulse/figures.log" 2>&1 ||
        { echo "run.sh: pulse run for h1 failed, see $work/pulse/figures.log" >&2; exit 1; }
    h1=$(figure h1_mv "$work/pulse/figures.log")
    peak=$(figure peak_s "$work/pulse/figures.log")
    eye_from=$(awk -v t="$peak" -v n="$skip_bits" -v u="$ui" 'BEGIN{printf "%.6e", t + n * u}')
fi

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
cd "$work"
rm -f out.dat
run_ngspice "$deck.sp" "$deck.log"
if [ ! -s out.dat ]; then
    echo "run.sh: $deck wrote no out.dat, see $work/$deck.log" >&2
    exit 1
fi
grep -E "^[a-z0-9_]+ += " "$deck.log" | sed 's/  *from=.*//; s/  *at=.*//' || true

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
case $deck in
    pulse)
        "$miyori" pulse --wave out.dat --column out --t0 "$first_bit" ;;
    prbs)
        echo "h1_mv = $h1"
        "$miyori" eye --wave out.dat --column out --bits tx.bits --h1 "$h1" --from "$eye_from" \
            --dump eye_dump.txt
        # iref draws the 50 uA reference from vsup, so it is already in the supply column
        vdd=$(figure vdd_v "$deck.log")
        stop=$(awk 'NR > 1 {t = $1} END {print t}' out.dat)
        "$miyori" energy --wave out.dat --column supply --vdd "$vdd" --from "$first_bit" --to "$stop" \
            --iref 0 ;;
esac
