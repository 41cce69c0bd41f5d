#!/usr/bin/env bash
# ============================================================================
# test_noise_split.sh   tests of the noise split by source
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

failures=0
result() {
    local what=$1 good=$2
    if [ "$good" = 1 ]; then
        echo "ok   $what"
    else
        echo "FAIL $what"
        failures=$((failures + 1))
    fi
}

# raw FILE SPECTRUM EXTRA: an ngspice ASCII noise file of two points whose
# sources have known densities. Each point lists, in order: frequency,
# inoise_spectrum, then the sources below, then onoise_spectrum.
names=(inoise_spectrum
       onoise_n.xctle1.ninp onoise_n.xctle1.ninp_id onoise_n.xctle1.ninp_1overf
       onoise_r.xctle1.rlp onoise_r.xctle1.rlp_thermal
       onoise_r.xctle2.rdeg onoise_n.xctle2.ntailn
       onoise_r.xterm.rtopp onoise_n.xterm.nsp_p onoise_r.xch.xloss0.rdgn0 onoise_rtxp
       onoise_n.xbias.nref onoise_nlp0)
first=(1e-7 3e-9 2.9e-9 0.1e-9 4e-9 4e-9 1e-9 0.5e-9 0.2e-9 0.6e-9 0.3e-9 0.4e-9 1e-12 2e-11)
second=(1e-7 6e-9 5.9e-9 0.1e-9 2e-9 2e-9 1e-9 0.5e-9 0.2e-9 0.6e-9 0.3e-9 0.4e-9 1e-12 2e-11)
spectrum() {
    local -n densities=$1
    awk -v list="${densities[*]:1}" 'BEGIN {
        n = split(list, d, " ")
        # generators (_id, _1overf, _thermal) are at places 2, 3 and 5
        for (i = 1; i <= n; i++) if (i != 2 && i != 3 && i != 5) s += d[i] ^ 2
        printf "%.12e", sqrt(s) }'
}
raw() {
    local file=$1 total_a=$2 total_b=$3 extra=${4:-}
    local count=$(( ${#names[@]} + 2 ))
    [ -n "$extra" ] && count=$((count + 1))
    {
        echo "Title: test"
        echo "Plotname: Noise Spectral Density Curves"
        echo "Flags: real"
        echo "No. Variables: $count"
        echo "No. Points: 2"
        echo "Variables:"
        printf '\t0\tfrequency\tfrequency grid=3\n'
        local k=1 name
        for name in "${names[@]}" ${extra:+"$extra"}; do printf '\t%d\t%s\tvoltage-density\n' "$k" "$name"; k=$((k + 1)); done
        printf '\t%d\tonoise_spectrum\tvoltage-density\n' "$k"
        echo "Values:"
        printf ' 0\t1.0e+07\n'
        printf '\t%s\n' "${first[@]}" ${extra:+1e-9}
        printf '\t%s\n' "$total_a"
        echo
        printf ' 1\t1.0e+10\n'
        printf '\t%s\n' "${second[@]}" ${extra:+1e-9}
        printf '\t%s\n' "$total_b"
    } > "$file"
}
split_into() {
    local raw=$1 out=$2
    mkdir -p "$out"
    awk -v out="$out" -f "$here/noise_split.awk" "$raw" 2> "$out/err"
}
# density GROUP POINT FOLDER: the group's density at point 1 or 2
density() { awk -v p="$2" 'NR == p + 1 {print $2}' "$3/noise_$1.dat"; }
near() { awk -v a="$1" -v b="$2" 'BEGIN {if (a > b * (1 - 1e-6) && a < b * (1 + 1e-6)) print 1}'; }

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

raw "$work/good.raw" "$(spectrum first)" "$(spectrum second)"
split_into "$work/good.raw" "$work/good"
result "a good file splits" "$([ $? -eq 0 ] && echo 1)"
result "CTLE 1 pair is its own total, generators left out" "$(near "$(density ctle1_pair 1 "$work/good")" 3e-9)"
result "CTLE 1 load at the first point" "$(near "$(density ctle1_load 1 "$work/good")" 4e-9)"
result "pair and load follow their own sources at the second point" \
    "$([ "$(near "$(density ctle1_pair 2 "$work/good")" 6e-9)" = 1 ] && [ "$(near "$(density ctle1_load 2 "$work/good")" 2e-9)" = 1 ] && echo 1)"
result "CTLE 2 degeneration counts with its pair" "$(near "$(density ctle2_pair 1 "$work/good")" 1e-9)"
result "CTLE 2 tail" "$(near "$(density ctle2_tail 1 "$work/good")" 0.5e-9)"
result "termination, channel and transmitter add in power" \
    "$(near "$(density termination 1 "$work/good")" "$(awk 'BEGIN {printf "%.12e", sqrt(0.2e-9^2 + 0.3e-9^2 + 0.4e-9^2)}')")"
result "switches" "$(near "$(density switches 1 "$work/good")" 0.6e-9)"
result "bias" "$(near "$(density bias 1 "$work/good")" 1e-12)"
result "slicer load" "$(near "$(density slicer_load 1 "$work/good")" 2e-11)"
result "a group without sources is zero" "$(awk 'NR > 1 && $2 != 0 {bad = 1} END {if (!bad && NR == 3) print 1}' "$work/good/noise_ctle1_tail.dat")"
result "frequencies are kept" "$(awk 'NR == 3 && $1 + 0 == 1e10 {print 1}' "$work/good/noise_bias.dat")"

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

split_into "$work/none.raw" "$work/none"
result "a missing file fails" "$([ $? -ne 0 ] && echo 1)"

raw "$work/short.raw" "$(spectrum first)" "$(spectrum second)"
sed -i '$d' "$work/short.raw"
split_into "$work/short.raw" "$work/short"
result "a cut file fails" "$([ $? -ne 0 ] && echo 1)"

raw "$work/garbled.raw" "$(spectrum first)" "$(spectrum second)"
sed -i 's/^\t4e-9$/\t4e-O9/' "$work/garbled.raw"
split_into "$work/garbled.raw" "$work/garbled"
result "a garbled value fails" "$([ $? -ne 0 ] && echo 1)"

raw "$work/stranger.raw" "$(spectrum first)" "$(spectrum second)" onoise_r.xdac.rpu
split_into "$work/stranger.raw" "$work/stranger"
result "a source of no group fails" "$([ $? -ne 0 ] && grep -q 'xdac.rpu belongs to no group' "$work/stranger/err" && echo 1)"

raw "$work/double.raw" "$(awk 'BEGIN {printf "%.12e", sqrt(2) * 6.09e-9}')" "$(spectrum second)"
split_into "$work/double.raw" "$work/double"
result "sources that miss the total fail" "$([ $? -ne 0 ] && grep -q 'against the total' "$work/double/err" && echo 1)"

raw "$work/nooutput.raw" "$(spectrum first)" "$(spectrum second)"
mkdir -p "$work/nooutput"
awk -f "$here/noise_split.awk" "$work/nooutput.raw" 2> /dev/null
result "no output folder fails" "$([ $? -ne 0 ] && echo 1)"

echo "test_noise_split: $failures failures"
[ "$failures" -eq 0 ]
