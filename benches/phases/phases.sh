#!/usr/bin/env bash
# ============================================================================
# phases.sh   four-phase DFE bench, latch windows at the demux
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

# With no arguments the bench runs under signoff, at its corner
if [ $# -eq 0 ]; then
    set -- "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" \
        "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
fi
argument_count 3 $# "usage: phases.sh [HEADER NETLIST RUNDIR]"
header=$(readable_file phases.sh "$1")
netlist=$(readable_file phases.sh "$2")
readable_file phases.sh "$root/spice/rx_phase.sp" > /dev/null
require_tool phases.sh "$bin/miyori"
run=$(run_folder "$3")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

# The thresholds sit near +-46 mV, and a bit that follows its opposite lands
# at +-5 mV, between them. The branch not taken then disagrees and the select
# inverts its sel input, which is the case that made the selects ring without
# their latches. A bit that follows its equal lands overdrive_mv beyond the
# threshold of the branch taken, where the slicer is slowest.

bits=140                 # all of PRBS-7 after the skipped start
skip_bits=12             # the ring settles from its power-up state
ui=50e-12
first_edge=112.5e-12     # 50 % point of ck0's first rise
rise=15e-12
source_ohms=300
up_code=48               # about +46 mV, a code that the trip run measures
dn_code=16               # about -46 mV, likewise
opposite_mv=5            # level of a bit after its opposite
overdrive_mv=${PHASES_OVERDRIVE_MV:-5}   # level of a bit after its equal, beyond the threshold
demux_load=0.5e-15       # input of one demux flip-flop
iref=50e-6

# ----------------------------------------------------------------------------
# Slicer common mode and thresholds at this corner
# ----------------------------------------------------------------------------

# The front end's operating point sets the input common mode, and a trip run
# of a slicer without mismatch at that common mode measures both thresholds.
# They are read at their own codes, because 3 mV of overdrive leaves no room
# for the DAC's departure from a straight line.
front_end_op "$run/op" "$header" "$netlist" "$root/spice/rx_lane.sp"
common_mode=$(slicer_common_mode "$run/op/nodes.txt")

TRIP_CM=$common_mode bash "$root/benches/slicer/trip.sh" "$header" "$netlist" 0 0 "$run/trip" > "$run/trip.log"
aperture=$(figure aperture_ps "$run/trip.log")
up_v=$(figure "trip_code_$up_code" "$run/trip/trip.log")
dn_v=$(figure "trip_code_$dn_code" "$run/trip/trip.log")
up_mv=$(awk -v v="$up_v" 'BEGIN {printf "%.3f", 1e3 * v}')
dn_mv=$(awk -v v="$dn_v" 'BEGIN {printf "%.3f", 1e3 * v}')
read -r h0 h1 < <(awk -v up="$up_mv" -v dn="$dn_mv" -v x="$opposite_mv" -v od="$overdrive_mv" 'BEGIN {
        same = (up > -dn ? up : -dn) + od
        printf "%.6f %.6f\n", (same + x) / 2000, (same - x) / 2000 }')
echo "common_mode_v = $common_mode"
echo "threshold_up_mv = $up_mv"
echo "threshold_dn_mv = $dn_mv"
echo "stimulus_h0_mv = $(awk -v h="$h0" 'BEGIN {printf "%.2f", 1e3 * h}')"
echo "stimulus_h1_mv = $(awk -v h="$h1" 'BEGIN {printf "%.2f", 1e3 * h}')"
echo "aperture_ps = $aperture"

# bit centres sit one aperture delay after the clock edges
t0=$(awk -v e="$first_edge" -v a="$aperture" -v u="$ui" 'BEGIN {printf "%.6e", e + a * 1e-12 - u/2}')
stop=$(awk -v t="$t0" -v n="$bits" -v u="$ui" 'BEGIN {printf "%.6e", t + (n + 4)*u}')
skip=$(awk -v t="$t0" -v n="$skip_bits" -v u="$ui" 'BEGIN {printf "%.6e", t + n*u}')

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

"$bin/miyori" stimulus --bits "$bits" --t0 "$t0" --ui "$ui" --rise "$rise" \
    --h0 "$h0" --h1 "$h1" --cm "$common_mode" --out "$run/input"

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

code_sources() {
    local prefix=$1 code=$2 bit
    for bit in 0 1 2 3 4 5; do
        if (( (code >> bit) & 1 )); then
            echo "V$prefix$bit  $prefix$bit  0  {vdd}"
        else
            echo "V$prefix$bit  $prefix$bit  0  0"
        fi
    done
}

pwl() {
    echo "$1 $2 0 pwl("
    sed 's/^/+ /' "$3"
    echo "+ )"
}

deck=$run/phases.sp
{
cat <<EOF
* four-phase DFE block bench
.include $header
.include $netlist
.include $root/spice/rx_phase.sp

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vfu      fu    0     0
Vfd      fd    0     0
Iref     vdd   ibias $iref
Xbias    ibias vbn vcm vdd vss bias_gen
EOF
for k in 0 1 2 3; do
    delay=$(awk -v k="$k" 'BEGIN {printf "%dp", 100 + 50*k}')
    echo "Vck$k     cks$k  0     pulse(0 {vdd} $delay 25p 25p 75p 200p)"
    echo "Rck$k     cks$k  ck$k   50"
done
code_sources u "$up_code"
code_sources n "$dn_code"
pwl Vip ips "$run/input_p.pwl"
pwl Vin ins "$run/input_n.pwl"
cat <<EOF
Rip      ips   inp   $source_ohms
Rin      ins   inn   $source_ohms

Xphase0  inp inn ck0 d3 d0 fu fd u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5 vbn vdd vss rx_phase
Xphase1  inp inn ck1 d0 d1 fu fd u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5 vbn vdd vss rx_phase
Xphase2  inp inn ck2 d1 d2 fu fd u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5 vbn vdd vss rx_phase
Xphase3  inp inn ck3 d2 d3 fu fd u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5 vbn vdd vss rx_phase

Cl0      d0    vss   $demux_load
Cl1      d1    vss   $demux_load
Cl2      d2    vss   $demux_load
Cl3      d3    vss   $demux_load
EOF
for net in inp inn ck0 ck1 ck2 ck3 d0 d1 d2 d3 fu fd ibias vbn vcm; do
    printf 'Cw_%-5s %-5s vss   {cwire*wirefactor}\n' "$net" "$net"
done
for net in u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5; do
    printf 'Cw_%-5s %-5s vss   {cwire*wirefactor}\n' "$net" "$net"
done
cat <<EOF

.tran 0.5p $stop 0 1p

.control
run
let supply_v = v(vdd)[0]
echo "supply_v = \$&supply_v"
let supply_a = 1
meas tran supply_a avg i(vdd) from=$skip to=$stop
let supply_uw = -1e6*supply_a*supply_v
echo "supply_uw = \$&supply_uw"
set wr_singlescale
set wr_vecnames
wrdata $run/waves.txt v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3)
quit 0
.endc
.end
EOF
} > "$deck"

log=$run/phases.log
run_ngspice "$deck" "$log"

# ----------------------------------------------------------------------------
# Windows against the demux capture edges
# ----------------------------------------------------------------------------

vdd=$(figure supply_v "$log")
"$bin/miyori" measure --waves "$run/waves.txt" --bits "$run/input_bits.txt" \
    --vdd "$vdd" --t0 "$t0" --ui "$ui" --skip "$skip" | tee "$run/window.txt"
echo "supply_uw = $(figure supply_uw "$log")"
echo "bench_wall_s = $SECONDS"
