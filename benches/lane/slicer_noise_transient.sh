#!/usr/bin/env bash
# ============================================================================
# slicer_noise_transient.sh   slicer noise from seeded transient decisions
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

usage="usage: slicer_noise_transient.sh HEADER NETLIST COMMON_MODE TEMP_C DVTP DVTN PLACEMENT_MV INTEGRATION_PS RUNDIR"
argument_count 9 $# "$usage"
common_mode=$3 temp=$4 dvtp=$5 dvtn=$6 placement=$7 integration=$8
for value in "$common_mode" "$temp" "$dvtp" "$dvtn" "$placement" "$integration"; do
    require_number slicer_noise_transient.sh "$value"
done
awk -v p="$placement" -v i="$integration" 'BEGIN {exit !(p > 0 && i > 0)}' \
    || { echo "slicer_noise_transient.sh: PLACEMENT_MV and INTEGRATION_PS must be positive" >&2; exit 2; }
header=$(readable_file slicer_noise_transient.sh "$1")
netlist=$(readable_file slicer_noise_transient.sh "$2")
require_tool slicer_noise_transient.sh "$bin/miyori"
run=$(run_folder "$9")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

source_ohms=300             # CTLE 2 output resistance per side
levels="-2.5 -1.5 1.5 2.5"  # input levels in placement sigmas about the noiseless trip
cycles=75                   # counted decisions a level
warmup=1                    # decisions left out at the start of each level
gamma=1                     # channel noise factor of the gm-driven devices
lead_ps=15                  # noise starts this long before the clock's 50 % crossing
tail_ps=2                   # and stops this long after the latch outputs split by vdd/2
period_ps=200
seed_base=4100              # level k draws from seed seed_base + k
span=0.20                   # noiseless trip search from -span/2 to +span/2
trip_steps=11               # 0.1 mV resolution

# The standard error of the fitted sigma is 1 / sqrt(N I) of it, with N the
# decisions and I the mean Fisher information of a decision on sigma. The
# levels sit wide because the estimate places them at 0.6 to 0.8 of the
# figure, where I is about 0.5. It stays above 0.4 for a placement of 0.5
# to 1.1 times the figure, so 300 decisions hold the error below 9 %.
#
# gamma is 1 rather than the long-channel 2/3, because 20 nm fins carry
# excess channel noise, and because the estimate uses 1, so that the two
# methods differ in the integration alone.
#
# Core devices driven by 4kT gamma gm along the integration, and the
# precharge devices, which sit in triode at zero drain-source voltage where
# the channel noise is 4kT gds. The latter give the kT/C that each
# integrating and output node holds when precharge ends.
gm_devices="Ntail Ninp Ninn Ntrimp Ntrimn Nlatn Nlatp Nplatn Nplatp"
gds_devices="Npprdp Npprdn Npprn Npprp"

# At the short integration of the fast corner a 0.5 ps spacing undersamples
# the window, so the spacing is a fifth of the integration time at most.
spacing_ps=$(awk -v i="$integration" 'BEGIN {s = i / 5; if (s > 0.5) s = 0.5; printf "%.3f", s}')

# ----------------------------------------------------------------------------
# Slicer devices from the netlist
# ----------------------------------------------------------------------------

# Each noise source is placed from the top level on the instance's nodes.
# Subcircuit ports map to the bench's nets, inner nodes to xslicer.NODE.
instance_nets="inp inn trimp trimn clk q qb vdd vss"
devices=$run/devices.txt
awk -v wanted="$gm_devices $gds_devices" -v nets="$instance_nets" '
    BEGIN { n = split(wanted, list, " "); for (i = 1; i <= n; i++) want[tolower(list[i])] = list[i] }
    /^\+/ && inside { sub(/^\+/, ""); line = line " " $0; next }
    { if (line != "") handle(line); line = "" }
    tolower($1) == ".subckt" && tolower($2) == "slicer" {
        inside = 1; m = split(nets, net, " "); ports = 0
        for (i = 3; i <= NF && $i !~ /=/; i++) { ports++; port[tolower($i)] = net[ports] }
        if (ports != m) { print "slicer has " ports " ports, the bench drives " m > "/dev/stderr"; exit 1 }
        next
    }
    tolower($1) == ".ends" { inside = 0; next }
    inside { line = $0 }
    function node(name) { name = tolower(name); return (name in port) ? port[name] : "xslicer." name }
    function handle(text,    f) {
        split(text, f, " ")
        if (tolower(f[1]) in want) { print tolower(f[1]), node(f[2]), node(f[4]); found++ }
    }
    END { if (line != "") handle(line); if (found != n) { print "found " found + 0 " of " n " noise devices in the slicer" > "/dev/stderr"; exit 1 } }
' "$netlist" > "$devices"
latch_drains=$(awk '$1 == "nlatn" || $1 == "nlatp" {print $2}' "$devices" | sort | tr '\n' ' ')
[ "$(echo $latch_drains | wc -w)" -eq 2 ] || { echo "slicer_noise_transient.sh: no latch output nodes" >&2; exit 1; }
read -r out_a out_b <<< "$latch_drains"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The offset DAC and bias are replaced by their code-32 operating point, and
# q and qb carry wire load alone, so that the slicer's own devices dominate
# the run time. The decisions are read from q at the end of each cycle,
# where the DFE select's input load does not reach.
write_bench() {
    local trims=$1
    cat <<EOF
.include $header
.include $netlist

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vck      cks   0     pulse(0 {vdd} 100p 25p 25p 75p ${period_ps}p)
Rck      cks   clk   50
Vip      ips   0     $common_mode
Vin      ins   0     $common_mode
Rip      ips   inp   $source_ohms
Rin      ins   inn   $source_ohms
$trims
Xslicer  inp inn trimp trimn clk q qb vdd vss    slicer dvtp=$dvtp dvtn=$dvtn

Cw_inp   inp   vss   {cwire*wirefactor}
Cw_inn   inn   vss   {cwire*wirefactor}
Cw_clk   clk   vss   {cwire*wirefactor}
Cw_q     q     vss   {cwire*wirefactor}
Cw_qb    qb    vss   {cwire*wirefactor}
Cw_trimp trimp vss   {cwire*wirefactor}
Cw_trimn trimn vss   {cwire*wirefactor}
EOF
}

# input levels of a differential value in volts
alter_input() {
    local volts=$1
    awk -v c="$common_mode" -v d="$volts" 'BEGIN {
        printf "alter vip dc = %.7f\nalter vin dc = %.7f\n", c + d / 2, c - d / 2 }'
}

# trim voltages at code 32
cat > "$run/trim.sp" <<EOF
* offset DAC at code 32
.include $header
.include $netlist
Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vb0      b0    0     0
Vb1      b1    0     0
Vb2      b2    0     0
Vb3      b3    0     0
Vb4      b4    0     0
Vb5      b5    0     {vdd}
Iref     vdd   ibias 50u
Xbias    ibias vbn vcm vdd vss                  bias_gen
Xdac     b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss   offset_dac
.control
op
let vtrimp = v(trimp)
let vtrimn = v(trimn)
let vsupply = v(vdd)
echo "trimp_v = \$&vtrimp"
echo "trimn_v = \$&vtrimn"
echo "supply_v = \$&vsupply"
quit 0
.endc
.end
EOF
run_ngspice "$run/trim.sp" "$run/trim.log"
vdd=$(figure supply_v "$run/trim.log")
trims="Vtrimp   trimp 0     $(figure trimp_v "$run/trim.log")
Vtrimn   trimn 0     $(figure trimn_v "$run/trim.log")"

# Noiseless trip point: four cycles a point, a one when q averages above
# mid-supply over the last two, as the trip bench decides
{
    echo "* slicer noiseless trip point"
    write_bench "$trims"
    cat <<EOF
.control
let vsupply = $vdd
let lo = -$span/2
let hi = $span/2
let k = 0
while k < $trip_steps
  let mid = (lo + hi)/2
  let vp = $common_mode + mid/2
  let vn = $common_mode - mid/2
  alter vip dc = \$&vp
  alter vin dc = \$&vn
  tran 2p 0.8n
  let qavg = -1
  meas tran qavg avg v(q) from=0.4n to=0.8n
  if qavg < -0.5
    echo "trip_error no average of q"
    quit 1
  end
  if qavg > 0.5*vsupply
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_mv = 1e3*(lo + hi)/2
echo "trip_mv = \$&trip_mv"
quit 0
.endc
.end
EOF
} > "$run/trip.sp"
run_ngspice "$run/trip.sp" "$run/trip.log"
! grep -q '^trip_error' "$run/trip.log" || { grep '^trip_error' "$run/trip.log" >&2; exit 1; }
trip=$(figure trip_mv "$run/trip.log")
awk -v t="$trip" -v s="$span" 'BEGIN {exit !(t > -500 * s + 1 && t < 500 * s - 1)}' \
    || { echo "slicer_noise_transient.sh: no trip point within +-$(awk -v s="$span" 'BEGIN{print 500*s}') mV" >&2; exit 1; }

# Noiseless run at the trip point on the noise runs' sample grid, for the
# operating point of each noise device along the integration
probes=""
while read -r name drain source; do
    kind=gm
    [[ " ${gds_devices,,} " == *" $name "* ]] && kind=gds
    probes+=" @n.xslicer.$name[$kind]"
done < "$devices"
{
    echo "* slicer operating point along the integration"
    write_bench "$trims"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=9"
    echo "save v(clk) v($out_a) v($out_b)$probes"
    alter_input "$(awk -v t="$trip" 'BEGIN {printf "%.7f", t / 1000}')"
    echo "tran ${spacing_ps}p $((3 * period_ps + 100))p 0 ${spacing_ps}p"
    echo "wrdata $run/operating.txt v(clk) v($out_a) v($out_b)$probes"
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > "$run/operating.sp"
run_ngspice "$run/operating.sp" "$run/operating.log"

# Conductance profile of cycle 3: offset from the clock edge, then the noise
# conductance of each device in the order of devices.txt
awk -v vdd="$vdd" -v lead="$lead_ps" -v tail="$tail_ps" -v step="$spacing_ps" -v period="$period_ps" \
    -v gamma="$gamma" -v triode="${gds_devices,,}" -v devices="$devices" -v timing="$run/window.txt" '
    BEGIN {
        while ((getline line < devices) > 0) { split(line, f, " "); count++; scale[count] = (index(" " triode " ", " " f[1] " ") ? 1 : gamma) }
    }
    NR == 1 { next }
    { n++; t[n] = $1; clk[n] = $2; split_v[n] = $3 - $4; for (d = 1; d <= count; d++) g[d, n] = ($(4 + d) < 0 ? -$(4 + d) : $(4 + d)) }
    function at(d, x,    i, w) {
        for (i = 2; i <= n && t[i] < x; i++) ;
        if (i > n) return g[d, n]
        w = (x - t[i - 1]) / (t[i] - t[i - 1]); return g[d, i - 1] + w * (g[d, i] - g[d, i - 1])
    }
    END {
        edges = 0
        for (i = 2; i <= n; i++)
            if (clk[i - 1] < vdd / 2 && clk[i] >= vdd / 2) {
                edges++
                if (edges == 3) edge = t[i - 1] + (vdd / 2 - clk[i - 1]) * (t[i] - t[i - 1]) / (clk[i] - clk[i - 1])
            }
        if (edges < 3) { print "fewer than three clock edges in the operating run" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= n; i++)
            if (t[i] > edge && (split_v[i] > vdd / 2 || split_v[i] < -vdd / 2)) { decided = t[i]; break }
        if (!decided || decided > edge + period * 0.5e-12) { print "the latch outputs do not split within half a period" > "/dev/stderr"; exit 1 }
        stop = (decided - edge) * 1e12 + tail
        samples = int((lead + stop) / step + 0.5)
        printf "first_edge_s = %.6e\nedge_s = %.6e\ndecided_ps = %.3f\nwindow_ps = %.3f\nsamples = %d\n", edge - 2 * period * 1e-12, edge, (decided - edge) * 1e12, samples * step, samples + 1 > timing
        for (j = 0; j <= samples; j++) {
            offset = -lead + j * step
            printf "%.4f", offset
            for (d = 1; d <= count; d++) printf " %.6e", scale[d] * at(d, edge + offset * 1e-12)
            printf "\n"
        }
    }
' "$run/operating.txt" > "$run/profile.txt"
first_edge=$(figure first_edge_s "$run/window.txt")
samples=$(figure samples "$run/window.txt")
device_count=$(wc -l < "$devices")

# ----------------------------------------------------------------------------
# Noise runs, one a level
# ----------------------------------------------------------------------------

# A current sample of variance 2kT g / dt, held to straight lines between
# samples, carries the charge of a white density 4kT g over any span long
# against dt. Each window starts and ends at zero, so the sources add no
# time points between windows.
noise_sources() {
    local seed=$1 file=$2
    local total=$(( device_count * samples * (warmup + cycles) ))
    "$bin/miyori" gauss --seed "$seed" --sigma 1 --count "$total" > "$run/samples_$seed.txt"
    [ "$(wc -l < "$run/samples_$seed.txt")" -eq "$total" ] \
        || { echo "slicer_noise_transient.sh: short sample list for seed $seed" >&2; return 1; }
    awk -v kt="$(awk -v c="$temp" 'BEGIN {printf "%.6e", 1.380649e-23 * (c + 273.15)}')" \
        -v step="$spacing_ps" -v edge="$first_edge" -v period="$period_ps" -v cycles="$((warmup + cycles))" \
        -v samples="$samples" -v profile="$run/profile.txt" -v devices="$devices" '
        BEGIN {
            while ((getline line < devices) > 0) { split(line, f, " "); count++; name[count] = f[1]; drain[count] = f[2]; source[count] = f[3] }
            while ((getline line < profile) > 0) { split(line, f, " "); rows++; offset[rows] = f[1]; for (d = 1; d <= count; d++) g[d, rows] = f[d + 1] }
            if (rows != samples) { print "profile rows " rows ", expected " samples > "/dev/stderr"; exit 1 }
        }
        { unit[++drawn] = $1 }
        END {
            used = 0
            for (d = 1; d <= count; d++) {
                printf "Inz_%s %s %s pwl(0 0", name[d], drain[d], source[d]
                for (c = 0; c < cycles; c++) {
                    start = edge * 1e12 + c * period
                    printf "\n+ %.4fp 0", start + offset[1]
                    for (j = 2; j < rows; j++)
                        printf " %.4fp %.4e", start + offset[j], sqrt(2 * kt * g[d, j] / (step * 1e-12)) * unit[++used]
                    printf " %.4fp 0", start + offset[rows]
                }
                printf ")\n"
            }
            if (used > drawn) { print "sample list too short" > "/dev/stderr"; exit 1 }
        }
    ' "$run/samples_$seed.txt" > "$file"
}

stop_ps=$((100 + (warmup + cycles) * period_ps))
: > "$run/levels.txt"
index=0
for level in $levels; do
    name=level$index
    input_mv=$(awk -v t="$trip" -v z="$level" -v s="$placement" 'BEGIN {printf "%.4f", t + z * s}')
    noise_sources "$((seed_base + index))" "$run/$name.sources"
    {
        echo "* slicer decisions with seeded device noise, input $input_mv mV"
        write_bench "$trims"
        echo ".include $run/$name.sources"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        alter_input "$(awk -v m="$input_mv" 'BEGIN {printf "%.7f", m / 1000}')"
        echo "tran 1p ${stop_ps}p 0 2p"
        echo "wrdata $run/$name.txt v(clk) v(q)"
        echo "quit 0"
        echo ".endc"
        echo ".end"
    } > "$run/$name.sp"
    run_ngspice "$run/$name.sp" "$run/$name.log"
    sed -i '1s/v(clk)/clk/; 1s/v(q)/q/' "$run/$name.txt"
    "$bin/miyori" decisions --wave "$run/$name.txt" --vdd "$vdd" --skip "$warmup" --count "$cycles" \
        > "$run/$name.count"
    echo "$input_mv $(figure ones "$run/$name.count") $(figure decisions "$run/$name.count")" >> "$run/levels.txt"
    index=$((index + 1))
done

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

"$bin/miyori" probit --levels "$run/levels.txt" > "$run/fit.log"
children_cpu slicer_noise_transient.sh "$run/times.txt"

echo "slicer_noise_transient_mv_rms = $(figure sigma_mv "$run/fit.log")"
echo "slicer_noise_transient_error_mv = $(figure sigma_error_mv "$run/fit.log")"
awk -v s="$(figure sigma_mv "$run/fit.log")" -v e="$(figure sigma_error_mv "$run/fit.log")" \
    'BEGIN {printf "slicer_noise_transient_error_pct = %.1f\n", 100 * e / s}'
echo "slicer_noise_transient_trip_mv = $(figure trip_mv "$run/fit.log")"
echo "slicer_noise_transient_noiseless_trip_mv = $trip"
echo "slicer_noise_transient_decisions = $(figure decisions "$run/fit.log")"
echo "slicer_noise_transient_placement_mv = $placement"
echo "slicer_noise_transient_spacing_ps = $spacing_ps"
echo "slicer_noise_transient_window_ps = $(figure window_ps "$run/window.txt")"
echo "slicer_noise_transient_decided_ps = $(figure decided_ps "$run/window.txt")"
echo "slicer_noise_transient_gamma = $gamma"
echo "slicer_noise_transient_cpu_s = $cpu_seconds"
awk '{printf "slicer_noise_transient_level %s mV: %s ones in %s\n", $1, $2, $3}' "$run/levels.txt"
