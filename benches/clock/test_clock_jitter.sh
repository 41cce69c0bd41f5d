#!/usr/bin/env bash
# ============================================================================
# test_clock_jitter.sh   refusals, netlist reading and noise source sizing
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
script=$here/clock_jitter.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/benches/lib/spice.sh"
source "$root/benches/lib/checks.sh"

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# The header loads no models, so every run stops at its first ngspice deck,
# after the clock path's devices are read.
echo "* no models" > "$work/header.sp"
cat "$root/spice/clk_rx.sp" "$root/spice/pi.sp" > "$work/cells.sp"
sed '/^Nob3p /d' "$work/cells.sp" > "$work/no_buffer.sp"
sed 's/^\(+ en11 .*\) vss$/\1 vss extra/' "$work/cells.sp" > "$work/extra_port.sp"

# the same cells written as the sign-off netlist does: no comments, the
# mixer cell defined on its own, and a continued device line
awk '/^\.subckt mixer_cell/,/^\.ends mixer_cell/' "$root/spice/pi.sp" > "$work/inner.sp"
awk '/^\.subckt mixer_cell/,/^\.ends mixer_cell/ {next} {print}' "$root/spice/pi.sp" > "$work/outer.sp"
cat "$root/spice/clk_rx.sp" "$work/inner.sp" "$work/outer.sp" | grep -v '^\*' | sed 's/ *\$.*//' \
    | awk '$1 == "Nob3p" {print $1, $2, $3; print "+", $4, $5, $6, $7, $8; next} {print}' > "$work/flat.sp"

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

must_fail "three arguments" "$work/header.sp" "$work/cells.sp" 25
must_fail "a temperature that is no number" "$work/header.sp" "$work/cells.sp" warm "$work/run"
must_fail "an unknown group" --group mixer "$work/header.sp" "$work/cells.sp" 25 "$work/run"
must_fail "a group without a name" --group
must_fail "a missing netlist" "$work/header.sp" "$work/none.sp" 25 "$work/run"
must_fail "a missing header" "$work/none.sp" "$work/cells.sp" 25 "$work/run"
must_fail "a pi without Nob3p" "$work/header.sp" "$work/no_buffer.sp" 25 "$work/run_no_buffer"
grep -q "found 83 of 84 noise devices" "$work/out" && pass "the missing device is counted" \
    || fail "the missing device is not counted: $(cat "$work/out")"
must_fail "a pi with an extra port" "$work/header.sp" "$work/extra_port.sp" 25 "$work/run_extra"
grep -q "pi has 26 ports, the bench drives 25" "$work/out" && pass "the extra port is named" \
    || fail "the extra port is not named: $(cat "$work/out")"
must_fail "a header without models" "$work/header.sp" "$work/cells.sp" 25 "$work/run_schematic"

# ----------------------------------------------------------------------------
# Noise devices and their nodes at code 8
# ----------------------------------------------------------------------------

bash "$script" "$work/header.sp" "$work/flat.sp" 25 "$work/run_flat" > /dev/null 2>&1
bash "$script" --group clk_rx "$work/header.sp" "$work/cells.sp" 25 "$work/run_group" > /dev/null 2>&1
list=$work/run_schematic/noise_devices.txt
expected="xrx0.np1 xrx0.mid vdd 1
xrx90.nn2 m90 0 1
xpi.ntg0n xpi.ci m0 1
xpi.ntg90p xpi.cq m90 1
xpi.xcell0.nqn1 xpi.xcell0.qd 0 1
xpi.xcell7.nqp2 xpi.mix xpi.xcell7.qu 1
xpi.xcell8.nip1 xpi.xcell8.iu vdd 1
xpi.xcell15.nin2 xpi.mix xpi.xcell15.id 1
xpi.nob1n xpi.o1 0 1
xpi.nob3p out vdd 1
xpi.rmixt vdd xpi.mix 1"
if [ "$(grep -cxF -f <(echo "$expected") "$list" 2> /dev/null)" = 11 ] && [ "$(wc -l < "$list")" = 84 ]; then
    pass "84 noise devices with their drains and sources from the schematic netlist"
else
    fail "noise devices from the schematic netlist: $(tr '\n' ';' < "$list" 2> /dev/null | head -c 400)"
fi
grep -q '^xpi\.xcell0\.nip\|^xpi\.xcell8\.nqp\|^xpi\.ntg180\|^xpi\.nqip\|^xpi\.nei' "$list" \
    && fail "disabled cell halves, off pass gates or static inverters are driven" \
    || pass "disabled cell halves, off pass gates and static inverters are left out"
cmp -s "$list" "$work/run_flat/noise_devices.txt" && pass "the sign-off form of the netlist gives the same devices" \
    || fail "the sign-off form differs: $(diff "$list" "$work/run_flat/noise_devices.txt" 2>&1 | head -n 4)"
deck_cells=$work/run_schematic/cells.sp
if [ -r "$deck_cells" ] && awk 'tolower($1) == ".subckt" {depth++; if (depth > 1) nested = 1} tolower($1) == ".ends" {depth--}
        END {exit nested || depth != 0}' "$deck_cells" \
    && [ "$(grep -ci '^\.subckt' "$deck_cells")" = 3 ] && grep -q '^Nqp1 ' "$deck_cells"; then
    pass "the decks take the netlist with the mixer cell moved to the top level"
else
    fail "the decks' netlist keeps a nested definition or lost a cell"
fi
[ "$(awk '$4 == 1' "$work/run_group/noise_devices.txt" | grep -c '^xrx')" = 8 ] \
    && [ "$(awk '$4 == 1' "$work/run_group/noise_devices.txt" | wc -l)" = 8 ] \
    && pass "the receivers' group drives their eight devices alone" \
    || fail "the receivers' group drives: $(awk '$4 == 1 {print $1}' "$work/run_group/noise_devices.txt" | tr '\n' ' ')"

# ----------------------------------------------------------------------------
# Source sizing
# ----------------------------------------------------------------------------

kt=$(awk 'BEGIN {printf "%.6e", 1.380649e-23 * 298.15}')
sources() {
    awk -f "$here/noise_sources.awk" -v kt="$kt" -v gamma=1 -v step=2 -v samples="$1" \
        -v devices="$work/devices.txt" -v resistance="$work/resistance.txt" -v table="$work/table.txt" "$2"
}

# Unit samples give the amplitude sqrt(2kT g / dt): g is the larger of gm
# and gds whatever their signs, a resistor's g is 1/R, and a device that the
# group leaves out gets no source.
printf 'xa.na d1 0 1\nxa.nb d2 vdd 1\nxa.nc d3 0 0\nxa.rl d4 0 1\n' > "$work/devices.txt"
echo "resistance xa.rl 2000" > "$work/resistance.txt"
printf 'time a[gm] a[gds] b[gm] b[gds] c[gm] c[gds]\n0 4e-4 1e-4 -1e-4 -3e-4 1e-3 0\n2e-12 4e-4 1e-4 -1e-4 -3e-4 1e-3 0\n' \
    > "$work/table.txt"
printf '1\n1\n1\n1\n1\n1\n1\n1\n' > "$work/units.txt"
sources 2 "$work/units.txt" > "$work/units.sp"
amplitude() { awk -v kt="$kt" -v g="$1" 'BEGIN {printf "%.4e", sqrt(2 * kt * g / 2e-12)}'; }
[ "$(grep -c '^Bnz' "$work/units.sp")" = 3 ] && ! grep -q 'Bnz_xa_nc' "$work/units.sp" \
    && pass "a source for each driven device" || fail "sources: $(grep '^Bnz' "$work/units.sp" | cut -c 1-60)"
for pair in "na 4e-4" "nb 3e-4" "rl 5e-4"; do
    set -- $pair
    grep -A1 "^Bnz_xa_$1 " "$work/units.sp" | grep -q "^+, 2, $(amplitude "$2"))\$" \
        && pass "amplitude of xa.$1 from g = $2 S" || fail "amplitude of xa.$1: $(grep -A1 "^Bnz_xa_$1 " "$work/units.sp" | tail -n 1)"
done
check_short() { sources 2 "$1" > /dev/null 2>&1 && fail "$2 is accepted" || pass "$2 is refused"; }
printf '1\n1\n1\n' > "$work/short.txt"
check_short "$work/short.txt" "a short sample list"
cp "$work/table.txt" "$work/full_table.txt"
head -n 2 "$work/full_table.txt" > "$work/table.txt"
check_short "$work/units.txt" "a short conductance table"
cp "$work/full_table.txt" "$work/table.txt"
: > "$work/resistance.txt"
check_short "$work/units.txt" "a resistor without its resistance"

# A resistor's source across 100 fF holds kT/C in transient: 1 k and 100 fF
# over 40 ns, 400 time constants, within 10 %
printf 'xr.rload a 0 1\n' > "$work/devices.txt"
echo "resistance xr.rload 1000" > "$work/resistance.txt"
samples=20001
awk -v n="$samples" 'BEGIN {print "time"; for (i = 0; i < n; i++) print i * 2e-12}' > "$work/table.txt"
"$root/build/bin/miyori" gauss --seed 11 --sigma 1 --count "$samples" > "$work/gauss.txt"
mkdir -p "$work/rc"
sources "$samples" "$work/gauss.txt" > "$work/rc/noise.sp"
cat > "$work/rc/rc.sp" <<EOF
* resistor noise on 100 fF
Rload a 0 1k
Cload a 0 100f
.include $work/rc/noise.sp
.control
tran 2p 40n 0 1p
meas tran vrms rms v(a) from=1n to=40n
echo "rms_v = \$&vrms"
quit 0
.endc
.end
EOF
if run_ngspice "$work/rc/rc.sp" "$work/rc/rc.log" 2> /dev/null; then
    rms=$(figure rms_v "$work/rc/rc.log" 2> /dev/null)
    awk -v r="$rms" -v kt="$kt" 'BEGIN {exit !(r != "" && sqrt(r * r / (kt / 100e-15)) > 0.9 && sqrt(r * r / (kt / 100e-15)) < 1.1)}' \
        && pass "kT/C across 1 k and 100 fF: $rms V" || fail "kT/C across 1 k and 100 fF: '$rms' V"
else
    fail "the RC deck did not run: $(tail -n 3 "$work/rc/rc.log")"
fi

[ "$failures" -eq 0 ]
