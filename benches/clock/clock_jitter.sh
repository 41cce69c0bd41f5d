#!/usr/bin/env bash
# ============================================================================
# clock_jitter.sh   clock path jitter from seeded transient device noise
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

usage="usage: clock_jitter.sh [--group all|clk_rx|pi] HEADER NETLIST TEMP_C RUNDIR"
group=all
if [ "${1:-}" = --group ]; then
    [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
    group=$2
    shift 2
fi
case $group in
    all|clk_rx|pi) ;;
    *) echo "$usage" >&2; exit 2 ;;
esac
argument_count 4 $# "$usage"
temp=$3
require_number clock_jitter.sh "$temp"
header=$(readable_file clock_jitter.sh "$1")
netlist=$(readable_file clock_jitter.sh "$2")
require_tool clock_jitter.sh "$bin/miyori"
run=$(run_folder "$4")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

# Code 8 is the middle of the first quadrant: eight cells take ck0 and eight
# ck90, so both receivers carry equal weight, and the mixing node falls only
# while both inputs are high, where its edge is slowest.
code=8
period_ps=200
clock_start_ps=100       # ck0's first ramp starts here
skip=6                   # noiseless edges left out while the mixing node settles
edges=60                 # counted edges, a standard error of 1/sqrt(2 * 59) = 9.2 %
spacing_ps=2             # noise sample spacing, 250 GHz one-sided band
step_ps=1                # time step cap, two steps at least a sample
gamma=1                  # channel noise factor of the saturated devices
seed=5300
stop_ps=$((clock_start_ps + (skip + edges + 2) * period_ps))   # an edge to spare after the counted ones

# gamma is 1 rather than the long-channel 2/3, because 20 nm fins carry
# excess channel noise, and because the slicer's noise runs use 1.
#
# A device carries 4kT times the larger of gamma gm and gds at each sample:
# gm while it is saturated, and gds in triode, where the channel noise at
# zero drain-source voltage is 4kT gds. The pass gates conduct the clocks in
# triode, so their noise is gds alone. A resistor carries 4kT/R.
#
# A sample of variance 2kT g / dt, held to straight lines between samples,
# carries the density 4kT g up to about 1/(2 dt), 250 GHz at 2 ps, and is
# within 3 dB of it to 160 GHz, well past the clock nodes' bandwidths.

# ----------------------------------------------------------------------------
# Devices of the clock path from the netlist
# ----------------------------------------------------------------------------

# Bench instances, whose ports map to the bench's nets, and the code's levels
mapfile -t pins < <("$bin/miyori" pins --code "$code" | tr ' ' '\n' | sed '/^$/d')
[ "${#pins[@]}" -eq 18 ] || { echo "clock_jitter.sh: no pin levels for code $code" >&2; exit 1; }
enable_nets=""
for b in $(seq 0 15); do enable_nets+=" en$b"; done
instances="xrx0 ck0 m0 vdd 0 clk_rx
xrx90 ck90 m90 vdd 0 clk_rx
xpi m0 m90 m180 m270$enable_nets qi qq out vdd 0 pi"

# Every device and resistor of the instances, flattened: path, drain, source.
# A subcircuit defined inside another is read as one defined on its own.
devices=$run/devices.txt
awk -v instances="$instances" '
    function flush(    f, n) {
        if (line == "") return
        n = split(line, f, " ")
        if (tolower(f[1]) == ".subckt") {
            depth++; stack[depth] = tolower(f[2]); name = stack[depth]; ports[name] = ""
            for (i = 3; i <= n && f[i] !~ /=/; i++) ports[name] = ports[name] " " tolower(f[i])
        } else if (tolower(f[1]) == ".ends") {
            depth--
        } else if (depth > 0 && f[1] ~ /^[NnRrXx]/) {
            name = stack[depth]; body[name, ++lines[name]] = tolower(line)
        }
        line = ""
    }
    function expand(path, cell, nets,    k, f, n, m, p, portlist, map, child, local) {
        if (!(cell in ports)) { print "no subcircuit " cell " in the netlist" > "/dev/stderr"; failed = 1; return }
        m = split(ports[cell], portlist, " ")
        n = split(nets, f, " ")
        if (m != n) { print cell " has " m " ports, the bench drives " n > "/dev/stderr"; failed = 1; return }
        for (p = 1; p <= m; p++) map[portlist[p]] = f[p]
        for (k = 1; k <= lines[cell]; k++) {
            n = split(body[cell, k], f, " ")
            if (f[1] ~ /^n/) print path "." f[1], node(path, map, f[2]), node(path, map, f[4])
            else if (f[1] ~ /^r/) print path "." f[1], node(path, map, f[2]), node(path, map, f[3])
            else {
                for (child = n; child > 1 && f[child] ~ /=/; child--) ;
                local = ""
                for (p = 2; p < child; p++) local = local " " node(path, map, f[p])
                expand(path "." f[1], f[child], local)
            }
        }
    }
    function node(path, map, name) { return (name in map) ? map[name] : path "." name }
    /^[ \t]*\*/ { next }
    { sub(/[ \t]*\$.*/, "") }
    /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    { flush(); line = $0 }
    END {
        flush()
        count = split(instances, top, "\n")
        for (t = 1; t <= count; t++) {
            n = split(top[t], f, " ")
            nets = ""
            for (i = 2; i < n; i++) nets = nets " " f[i]
            expand(f[1], f[n], nets)
        }
        exit failed
    }
' "$netlist" > "$devices"

# Noise devices. Left out: the disabled half of each mixer cell, whose enable
# device is off and isolates it from the mixing node; the pass gates of the
# unselected quadrants, which are off; and the select and enable inverters,
# which hold static levels. The bench's 50 ohm clock sources are not the
# receiver's and carry no noise.
wanted=()
for rx in xrx0 xrx90; do wanted+=("$rx.np1" "$rx.nn1" "$rx.np2" "$rx.nn2"); done
[ "${pins[16]}" = 0 ] && wanted+=(xpi.ntg0n xpi.ntg0p) || wanted+=(xpi.ntg180n xpi.ntg180p)
[ "${pins[17]}" = 0 ] && wanted+=(xpi.ntg90n xpi.ntg90p) || wanted+=(xpi.ntg270n xpi.ntg270p)
for b in $(seq 0 15); do
    if [ "${pins[$b]}" = 1 ]; then side="nqp1 nqp2 nqn2 nqn1"; else side="nip1 nip2 nin2 nin1"; fi
    for device in $side; do wanted+=("xpi.xcell$b.$device"); done
done
wanted+=(xpi.nob1p xpi.nob1n xpi.nob2p xpi.nob2n xpi.nob3p xpi.nob3n xpi.rmixt xpi.rmixb)

# path, drain, source and whether the group's run drives it, in the order
# of the list above
noise_devices=$run/noise_devices.txt
awk -v wanted="${wanted[*]}" -v group="$group" '
    BEGIN { n = split(wanted, list, " ") }
    { node[$1] = $2 " " $3 }
    END {
        for (i = 1; i <= n; i++) {
            if (!(list[i] in node)) { missing++; continue }
            active = group == "all" || (group == "clk_rx" && list[i] ~ /^xrx/) || (group == "pi" && list[i] ~ /^xpi/)
            print list[i], node[list[i]], active
        }
        if (missing) { print "found " n - missing " of " n " noise devices in the clock path" > "/dev/stderr"; exit 1 }
    }
' "$devices" > "$noise_devices"
device_count=$(wc -l < "$noise_devices")
active_count=$(awk '$4 == 1' "$noise_devices" | wc -l)

# ngspice names a device by its type letter and its instance path, but
# gives an instance of a subcircuit defined inside another the letter again
# (n.xpi.n.xcell0.nqp1). The decks therefore take the netlist with such
# definitions moved to the top level, as sign-off writes it.
awk '
    tolower($1) == ".subckt" { depth++ }
    depth > 1 { inner = inner $0 "\n" }
    depth <= 1 { print }
    tolower($1) == ".ends" { depth-- }
    END { printf "%s", inner }
' "$netlist" > "$run/cells.sp"

probes=""
resistors=""
while read -r path drain source active; do
    case ${path##*.} in
        n*) probes+=" @n.$path[gm] @n.$path[gds]" ;;
        r*) resistors+=" $path" ;;
    esac
done < "$noise_devices"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Two receivers take the bench's ck0 and ck90 behind 50 ohm, as in the lane
# deck. ck180 and ck270 reach the interpolator straight from bench sources,
# because their pass gates are off at this code. The receivers' outputs carry
# the pi bench's load of the other interpolators and route, and the output
# the pi bench's load of two slicer clocks and a select latch.
write_bench() {
    echo ".include $header"
    echo ".include $run/cells.sp"
    echo
    echo "Vdd    vdd    0 {vdd}"
    echo "Vck0   ck0s   0 pulse(0 {vdd} ${clock_start_ps}p 25p 25p 75p ${period_ps}p)"
    echo "Vck90  ck90s  0 pulse(0 {vdd} $((clock_start_ps + 50))p 25p 25p 75p ${period_ps}p)"
    echo "Rck0   ck0s   ck0  50"
    echo "Rck90  ck90s  ck90 50"
    echo "Vck180 m180   0 pulse(0 {vdd} $((clock_start_ps + 100))p 25p 25p 75p ${period_ps}p)"
    echo "Vck270 m270   0 pulse(0 {vdd} $((clock_start_ps + 150))p 25p 25p 75p ${period_ps}p)"
    for b in $(seq 0 15); do echo "Ven$b en$b 0 $([ "${pins[$b]}" = 1 ] && echo '{vdd}' || echo 0)"; done
    echo "Vqi    qi     0 $([ "${pins[16]}" = 1 ] && echo '{vdd}' || echo 0)"
    echo "Vqq    qq     0 $([ "${pins[17]}" = 1 ] && echo '{vdd}' || echo 0)"
    echo
    echo "$instances" | awk '{printf "%s", toupper(substr($1, 1, 1)) substr($1, 2); for (i = 2; i <= NF; i++) printf " %s", $i; print ""}'
    echo
    echo "Cl_out   out  0 {14.5f*cscale}"
    echo "Cw_out   out  0 {cwire*wirefactor}"
    echo "Cw_ck0   ck0  0 {cwire*wirefactor}"
    echo "Cw_ck90  ck90 0 {cwire*wirefactor}"
    echo "Cw_m0    m0   0 {4*cwire*wirefactor}"
    echo "Cw_m90   m90  0 {4*cwire*wirefactor}"
    echo "Cpi_m0   m0   0 {3f*cscale}"
    echo "Cpi_m90  m90  0 {3f*cscale}"
    for b in $(seq 0 15); do echo "Cw_en$b en$b 0 {cwire*wirefactor}"; done
    echo "Cw_qi    qi   0 {cwire*wirefactor}"
    echo "Cw_qq    qq   0 {cwire*wirefactor}"
}

# Noiseless run: the output's edges, and each noise device's conductances
# on the noise sample grid
{
    echo "* clock path without noise, code $code"
    write_bench
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=9"
    echo "save v(out) v(vdd)$probes"
    echo "tran ${spacing_ps}p ${stop_ps}p 0 ${step_ps}p"
    echo "wrdata $run/quiet.txt v(out)"
    echo "let supply = v(vdd)[0]"
    echo "echo \"supply_v = \$&supply\""
    index=0
    for path in $resistors; do
        echo "let resistance$index = @r.$path[resistance]"
        echo "echo \"resistance $path \$&resistance$index\""
        index=$((index + 1))
    done
    echo "linearize$probes"
    echo "wrdata $run/conductance.txt$probes"
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > "$run/quiet.sp"
run_ngspice "$run/quiet.sp" "$run/quiet.log"
vdd=$(figure supply_v "$run/quiet.log")

# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

# Every device of the path draws its seeded unit samples in list order, so a
# group's run gives each device the samples of the whole path's run. The
# first sample is zero, so the operating point is the noiseless one. Each
# source is a B source, whose pwl of time finds its segment by bisection and
# breaks no time step, where an I source's pwl searches from its first point
# at every evaluation and breaks the step at every point.
samples=$((stop_ps / spacing_ps + 1))
"$bin/miyori" gauss --seed "$seed" --sigma 1 --count "$((samples * device_count))" > "$run/samples.txt"
grep '^resistance ' "$run/quiet.log" > "$run/resistance.txt" || true

awk -f "$here/noise_sources.awk" -v kt="$(awk -v c="$temp" 'BEGIN {printf "%.6e", 1.380649e-23 * (c + 273.15)}')" \
    -v gamma="$gamma" -v step="$spacing_ps" -v samples="$samples" -v devices="$noise_devices" \
    -v resistance="$run/resistance.txt" -v table="$run/conductance.txt" "$run/samples.txt" > "$run/noise.sp"

# The samples and conductances take 30 MB a corner, the sources hold both,
# and the seed gives them again.
rm "$run/samples.txt" "$run/conductance.txt"

# ----------------------------------------------------------------------------
# Noise run and jitter
# ----------------------------------------------------------------------------

{
    echo "* clock path with seeded device noise, code $code, group $group"
    write_bench
    echo ".include $run/noise.sp"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=9"
    echo "save v(out)"
    echo "tran ${spacing_ps}p ${stop_ps}p 0 ${step_ps}p"
    echo "wrdata $run/noisy.txt v(out)"
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > "$run/noisy.sp"
run_ngspice "$run/noisy.sp" "$run/noisy.log"

# The slicers sample on the clock's rising edge, where their tail device
# turns on and precharge ends.
"$bin/miyori" jitter --noisy "$run/noisy.txt" --quiet "$run/quiet.txt" --column out --vdd "$vdd" \
    --skip "$skip" --count "$edges" > "$run/jitter.log"
children_cpu clock_jitter.sh "$run/times.txt"

cat "$run/jitter.log"
echo "clock_jitter_code = $code"
echo "clock_jitter_skipped_edges = $skip"
echo "clock_jitter_sources = $active_count"
echo "clock_jitter_spacing_ps = $spacing_ps"
echo "clock_jitter_gamma = $gamma"
echo "clock_jitter_cpu_s = $cpu_seconds"
