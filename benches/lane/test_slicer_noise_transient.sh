#!/usr/bin/env bash
# ============================================================================
# test_slicer_noise_transient.sh   refusals and netlist reading of the noise run
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
script=$here/slicer_noise_transient.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/benches/lib/checks.sh"

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# The header loads no models, so every run stops at its first ngspice deck,
# after the slicer's devices are read.
echo "* no models" > "$work/header.sp"
cp "$root/spice/slicer.sp" "$work/slicer.sp"
sed '/^Ninp /d' "$root/spice/slicer.sp" > "$work/no_pair.sp"
sed 's/^\(\.subckt slicer .*\) vss /\1 vss extra /' "$root/spice/slicer.sp" > "$work/extra_port.sp"
# the same devices written as the sign-off netlist does, with a continued line
awk '/^\.subckt slicer/,/^\.ends/' "$root/spice/slicer.sp" | grep -v '^\*' | sed 's/ *\$.*//' \
    | awk '$1 == "Ninp" {print $1, $2, $3; print "+", $4, $5, $6, $7, $8, $9; next} {print}' > "$work/flat.sp"

good=(0.50 25 0.005 -0.0017 4.3 3.6)

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

must_fail "eight arguments" "$work/header.sp" "$work/slicer.sp" 0.50 25 0.005 -0.0017 4.3 "$work/run"
must_fail "a common mode that is no number" "$work/header.sp" "$work/slicer.sp" half 25 0.005 -0.0017 4.3 3.6 "$work/run"
must_fail "a zero placement" "$work/header.sp" "$work/slicer.sp" 0.50 25 0.005 -0.0017 0 3.6 "$work/run"
must_fail "a negative integration time" "$work/header.sp" "$work/slicer.sp" 0.50 25 0.005 -0.0017 4.3 -3.6 "$work/run"
must_fail "a missing netlist" "$work/header.sp" "$work/none.sp" "${good[@]}" "$work/run"
must_fail "a slicer without Ninp" "$work/header.sp" "$work/no_pair.sp" "${good[@]}" "$work/run_no_pair"
grep -q "found 12 of 13 noise devices" "$work/out" && pass "the missing device is counted" \
    || fail "the missing device is not counted: $(cat "$work/out")"
must_fail "a slicer with a tenth port" "$work/header.sp" "$work/extra_port.sp" "${good[@]}" "$work/run_extra"
must_fail "a header without models" "$work/header.sp" "$work/slicer.sp" "${good[@]}" "$work/run_schematic"

# ----------------------------------------------------------------------------
# Noise source nodes
# ----------------------------------------------------------------------------

expected="ntail xslicer.tail vss
ninp xslicer.dp xslicer.tail
ninn xslicer.dn xslicer.tail
ntrimp xslicer.dn xslicer.tail
ntrimn xslicer.dp xslicer.tail
nlatn xslicer.outn xslicer.dp
nlatp xslicer.outp xslicer.dn
nplatn xslicer.outn vdd
nplatp xslicer.outp vdd
npprn xslicer.outn vdd
npprp xslicer.outp vdd
npprdp xslicer.dp vdd
npprdn xslicer.dn vdd"
for name in schematic flat; do
    netlist=$work/slicer.sp
    [ "$name" = flat ] && netlist=$work/flat.sp
    [ "$name" = flat ] && { bash "$script" "$work/header.sp" "$netlist" "${good[@]}" "$work/run_$name" > /dev/null 2>&1; }
    if [ "$(cat "$work/run_$name/devices.txt" 2> /dev/null)" = "$expected" ]; then
        pass "drain and source of each noise device from the $name netlist"
    else
        fail "nodes from the $name netlist: $(tr '\n' ';' < "$work/run_$name/devices.txt" 2> /dev/null)"
    fi
done

[ "$failures" -eq 0 ]
