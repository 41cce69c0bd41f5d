#!/usr/bin/env bash
# ============================================================================
# kickback.sh   slicer kickback at the CTLE 2 output
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
miyori=$root/build/bin/miyori
source "$root/benches/lib/spice.sh"

# With no arguments the bench runs under signoff, at its corner
if [ $# -eq 0 ]; then
    set -- "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" \
        "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
fi
argument_count 3 $# "usage: kickback.sh [HEADER NETLIST RUNDIR]"
header=$(readable_file kickback.sh "$1")
netlist=$(readable_file kickback.sh "$2")
lane=$(readable_file kickback.sh "$root/spice/rx_lane.sp")
readable_file kickback.sh "$root/spice/rx_phase.sp" > /dev/null
require_tool kickback.sh "$miyori"
run=$(run_folder "$3")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

# slp - sln before the clocks start, both signs. The small level keeps every
# lane slicer's threshold at least 1 mV away, because at 4 mV dn3 sat within
# a fraction of a millivolt of it at ss with R and C at 0.85 and stayed
# unresolved. The large level sits near +-h0, where all eight slicers resolve
# hard.
declare -A input_mv=([small]=2 [large]=40)
probe=0.040              # source differential of the gain operating point
min_gain=0.01            # least gain from the source to slp - sln
source_ohms=50           # transmitter leg
iref=50e-6
dac_code=32
demux_load=0.5e-15       # input of one demux flip-flop
period=200e-12
clock_start=100e-12      # ck0's first ramp starts here
reference_lead=10e-12
skip_periods=2
periods=6

# The reference is taken while every slicer still sits in precharge at the
# operating point. The first two periods are left out, because the phases
# start together from precharge and the selects from their operating point
# (at tt the first period's common-mode step was twice the settled one). The
# window then holds four whole periods, so each phase samples four times.
t_ref=$(awk -v s="$clock_start" -v l="$reference_lead" 'BEGIN {printf "%.6e", s - l}')
t_from=$(awk -v s="$clock_start" -v p="$period" -v n="$skip_periods" 'BEGIN {printf "%.6e", s + n*p}')
t_to=$(awk -v s="$clock_start" -v p="$period" -v n="$periods" 'BEGIN {printf "%.6e", s + n*p}')
samples=$(( 4 * (periods - skip_periods) ))

# ----------------------------------------------------------------------------
# Lane instances
# ----------------------------------------------------------------------------

# Phase instance lines of rx_lane.sp on ground 0
lane_phases() {
    awk '/^X/ {keep = ($1 ~ /^Xphase[0-9]+$/)}
         !/^X/ && !/^\+/ {keep = 0}
         keep {line = " " $0 " "; gsub(/ vss /, " 0 ", line)
               sub(/^ /, "", line); sub(/ +$/, "", line); print line}' "$lane"
}

# One line a phase, its instance name and then its nets in port order
phase_ports() {
    awk '/^X/ {if (record != "") print record; record = $0; next}
         {sub(/^\+/, ""); record = record " " $0}
         END {if (record != "") print record}' |
    awk '{line = $1; for (i = 2; i <= NF && $i != "rx_phase"; i++) line = line " " $i; print line}'
}

# ports of the rx_phase subcircuit
port_count=$(awk '/^\.subckt rx_phase / {on = 1; first = 3}
                  on && !/^\.subckt/ && !/^\+/ {exit}
                  on {for (i = first; i <= NF; i++) if ($i != "+" && $i !~ /=/) n++; first = 1}
                  END {print n + 0}' "$root/spice/rx_phase.sp")

front=$(front_end_instances "$lane")
phases=$(lane_phases)
mapfile -t ports < <(phase_ports <<< "$phases")
[ "$(grep -c '^Xbias ' <<< "$front")" -eq 1 ] && [ "$(grep -c '^Xctle2 ' <<< "$front")" -eq 1 ] \
    || { echo "kickback.sh: no bias or CTLE 2 instance in $lane" >&2; exit 1; }
[ "${#ports[@]}" -eq 4 ] || { echo "kickback.sh: expected four phase instances in $lane" >&2; exit 1; }
for k in 0 1 2 3; do
    read -ra nets <<< "${ports[$k]}"
    [ "${#nets[@]}" -eq $((port_count + 1)) ] && [ "$port_count" -ge 19 ] && [ "${nets[$port_count]}" = 0 ] \
        || { echo "kickback.sh: ${nets[0]} of $lane does not match the rx_phase ports" >&2; exit 1; }
done
read -ra nets <<< "${ports[0]}"
slp=${nets[1]} sln=${nets[2]}

# clk of each phase, and q of its up and dn slicers
clocks=() outputs=()
for k in 0 1 2 3; do
    read -ra nets <<< "${ports[$k]}"
    clocks+=("${nets[3]}")
    outputs+=("${nets[0],,}.qup" "${nets[0],,}.qdn")
done

# rx_lane's wired nets, and every net of the lane's instances
awk '$1 ~ /^Cw_/ {print $2}' "$lane" > "$run/lane_wires.txt"
printf '%s\n%s\n' "$front" "$phases" | tr ' ' '\n' | sort -u > "$run/deck_nets.txt"

# one value a device, two devices a slicer, slicers up0 dn0 up1 dn1 ...
mapfile -t dvt < <("$miyori" gauss --seed 7 --sigma 7.07e-3 --count 16)
[ "${#dvt[@]}" -eq 16 ] || { echo "kickback.sh: expected 16 mismatch values" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Front end operating points
# ----------------------------------------------------------------------------

# Pads open, as behind the coupling capacitors, for the pads' and the slicers'
# common mode. Then the transmitter drives a probe differential for the gain.
front_end_op "$run/op" "$header" "$netlist" "$lane"
common_mode=$(slicer_common_mode "$run/op/nodes.txt")
pad_cm=$(awk '$1 == "inp" || $1 == "v(inp)" {print $3}' "$run/op/nodes.txt")
[[ "$pad_cm" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "kickback.sh: no pad common mode in $run/op/nodes.txt" >&2; exit 1; }

{
    front_end_deck "front end gain at DC" "$header" "$netlist" "$lane"
    echo "Vsp  sp 0 $(awk -v c="$pad_cm" -v d="$probe" 'BEGIN {printf "%.6e", c + d/2}')"
    echo "Vsn  sn 0 $(awk -v c="$pad_cm" -v d="$probe" 'BEGIN {printf "%.6e", c - d/2}')"
    echo "Rsp  sp inp $source_ohms"
    echo "Rsn  sn inn $source_ohms"
    echo ".control"
    echo "op"
    echo "let gain = (v($slp) - v($sln))/$probe"
    echo "echo \"gain = \$&gain\""
    echo ".endc"
    echo ".end"
} > "$run/op/gain.sp"
run_ngspice "$run/op/gain.sp" "$run/op/gain.log"
gain=$(figure gain "$run/op/gain.log")
awk -v g="$gain" -v m="$min_gain" 'BEGIN {exit !(g > m || g < -m)}' \
    || { echo "kickback.sh: gain $gain from the source to $slp/$sln, no differential reaches the slicers" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Aperture
# ----------------------------------------------------------------------------

TRIP_CM=$common_mode bash "$here/trip.sh" "$header" "$netlist" 0 0 "$run/trip" > "$run/trip.log"
aperture=$(figure aperture_ps "$run/trip.log")

# ----------------------------------------------------------------------------
# Decks, one a level and sign of the input
# ----------------------------------------------------------------------------

code_bit() { if (( ($1 >> $2) & 1 )); then echo '{vdd}'; else echo 0; fi; }

write_deck() {
    local mv=$1 waves=$2
    local source_diff k b i s delay net
    source_diff=$(awk -v m="$mv" -v g="$gain" 'BEGIN {printf "%.6e", 1e-3 * m / g}')
    declare -A driven=() supplies=()
    echo "* slicer kickback, input $mv mV"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/rx_phase.sp"
    echo
    echo "* lane mismatch"
    i=0
    for k in 0 1 2 3; do
        for s in up dn; do
            echo ".param dvtp_${s}${k}=${dvt[$i]} dvtn_${s}${k}=${dvt[$((i + 1))]}"
            i=$((i + 2))
        done
    done
    echo
    echo "* supplies, reference and transmitter"
    echo "Vdd  vdd_lane 0 {vdd}"
    echo "Vbch vddb 0 {vdd}"
    echo "Iref vddb ibias $iref"
    echo "Vcal cal_short 0 0"
    gain_sources 3
    echo "Vsp  sp 0 $(awk -v c="$pad_cm" -v d="$source_diff" 'BEGIN {printf "%.6e", c + d/2}')"
    echo "Vsn  sn 0 $(awk -v c="$pad_cm" -v d="$source_diff" 'BEGIN {printf "%.6e", c - d/2}')"
    echo "Rsp  sp inp $source_ohms"
    echo "Rsn  sn inn $source_ohms"
    echo
    echo "* front end and phases as in the lane"
    echo "$front"
    echo "$phases"
    echo
    echo "* phase supplies, clocks behind 50 ohm, codes, controls and demux inputs"
    for k in 0 1 2 3; do
        read -ra nets <<< "${ports[$k]}"
        net=${nets[$((port_count - 1))]}
        [ -n "${supplies[$net]:-}" ] || echo "V$net $net 0 {vdd}"
        supplies[$net]=1
        delay=$(awk -v s="$clock_start" -v k="$k" 'BEGIN {printf "%.4e", s + k*50e-12}')
        echo "Vck$k  sck$k 0 pulse(0 {vdd} $delay 25p 25p 75p 200p)"
        echo "Rck$k  sck$k ${nets[3]} 50"
        echo "Cl$k   ${nets[5]} 0 $demux_load"
        for net in "${nets[6]}" "${nets[7]}"; do
            [ -n "${driven[$net]:-}" ] || echo "V$net $net 0 0"
            driven[$net]=1
        done
        for b in 0 1 2 3 4 5; do
            for net in "${nets[$((8 + b))]}" "${nets[$((14 + b))]}"; do
                echo "V$net $net 0 $(code_bit "$dac_code" "$b")"
                driven[$net]=1
            done
        done
    done
    echo
    echo "* wire load, with the lane's own lines for its nets"
    for net in inp inn sp sn ibias vddb cal_short sck0 sck1 sck2 sck3 $(printf '%s\n' "${!driven[@]}" | sort); do
        grep -qx "$net" "$run/lane_wires.txt" || echo "Cw_$net $net 0 {cwire*wirefactor}"
    done
    awk 'NR == FNR {net[$1] = 1; next}
         $1 ~ /^Cw_/ && ($2 in net) {line = " " $0 " "; gsub(/ vss /, " 0 ", line)
                                     sub(/^ /, "", line); sub(/ +$/, "", line); print line}' \
        "$run/deck_nets.txt" "$lane"
    echo
    echo ".tran 0.5p $t_to 0 1p"
    echo
    echo ".control"
    echo "run"
    echo "let supply_v = v(vdd_lane)[0]"
    echo "echo \"supply_v = \$&supply_v\""
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=9"
    printf 'wrdata %s v(%s) v(%s)' "$waves" "$slp" "$sln"
    printf ' v(%s)' "${clocks[@]}" "${outputs[@]}"
    echo
    echo "quit 0"
    echo ".endc"
    echo ".end"
}

for level in small large; do
    mkdir -p "$run/$level/plus" "$run/$level/minus"
    write_deck "${input_mv[$level]}" "$run/$level/plus/waves.txt" > "$run/$level/plus/kickback.sp"
    write_deck "-${input_mv[$level]}" "$run/$level/minus/waves.txt" > "$run/$level/minus/kickback.sp"
done

# both signs of a level at once, one ngspice each
for level in small large; do
    run_ngspice "$run/$level/plus/kickback.sp" "$run/$level/plus/kickback.log" & plus_pid=$!
    run_ngspice "$run/$level/minus/kickback.sp" "$run/$level/minus/kickback.log" & minus_pid=$!
    status=0
    wait "$plus_pid" || status=1
    wait "$minus_pid" || status=1
    [ "$status" -eq 0 ] || exit 1
done

# ----------------------------------------------------------------------------
# Deviations from the reference
# ----------------------------------------------------------------------------

# Next samples are every phase's rising 50 % point plus the aperture, so each
# one follows the kick of the phase 50 ps before it. The small level must
# show both decision directions, and at the large level every slicer must
# follow the input's sign.
list() { local IFS=,; echo "$*"; }

vdd=$(figure supply_v "$run/small/plus/kickback.log")
"$miyori" kickback --levels small,large --decisions both,sign \
    --plus "$run/small/plus/waves.txt,$run/large/plus/waves.txt" \
    --minus "$run/small/minus/waves.txt,$run/large/minus/waves.txt" \
    --slp "$slp" --sln "$sln" --clocks "$(list "${clocks[@]}")" --outputs "$(list "${outputs[@]}")" \
    --t-ref "$t_ref" --from "$t_from" --to "$t_to" --aperture-ps "$aperture" --samples "$samples" --vdd "$vdd" \
    > "$run/figures.txt"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "common_mode_v = $common_mode"
echo "front_end_gain = $gain"
echo "aperture_ps = $aperture"
cat "$run/figures.txt"
echo "bench_wall_s = $SECONDS"
