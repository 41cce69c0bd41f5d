#!/usr/bin/env bash
# ============================================================================
# test_gain_code.sh   trained gain code read from the train log
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
script=$here/gain_code.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$here/../lib/checks.sh"

# expect NAME WANTED MODE LOG FIT: WANTED is a code or 'refused'
expect() {
    local name=$1 wanted=$2; shift 2
    local got
    if got=$(bash "$script" "$@" 2> "$work/err"); then :; else got=refused; fi
    [ "$got" = "$wanted" ] && pass "$name" || fail "$name: $got against $wanted, $(tr '\n' ' ' < "$work/err")"
}

# ----------------------------------------------------------------------------
# Logs and fits
# ----------------------------------------------------------------------------

printf 'done = 1\nfail = 0\ngain_code = 5\ngain_steps = 6\n' > "$work/five.log"
printf 'done = 1\ngain_code = 2\ngain_code = 6\n' > "$work/twice.log"
printf 'done = 1\nfail = 0\n' > "$work/none.log"
printf 'done = 1\ngain_code = 8\n' > "$work/eight.log"
printf 'done = 1\ngain_code = -1\n' > "$work/negative.log"
printf 'done = 1\ngain_code = 4.0\n' > "$work/garbled.log"
printf 'done = 1\ngain_code = \n' > "$work/empty.log"
printf 'corner tt\npulse 0 1 2\n' > "$work/plain.fit"
printf 'corner tt\npulse 0 1 2\ngain_reference 3\npulse_code 0 0 1 2\n' > "$work/coded.fit"
printf 'corner tt\npulse 0 1 2\ngain_reference 2\n' > "$work/coded2.fit"

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

for mode in model lane; do
    expect "$mode: the logic's code 5" 5 "$mode" "$work/five.log" "$work/coded.fit"
    expect "$mode: the last of two lines" 6 "$mode" "$work/twice.log" "$work/coded.fit"
    expect "$mode: code 5 on a fit without gain codes" 5 "$mode" "$work/five.log" "$work/plain.fit"
    expect "$mode: no code on a fit without gain codes is 3" 3 "$mode" "$work/none.log" "$work/plain.fit"
    for bad in eight negative garbled empty; do
        expect "$mode: $bad code refused" refused "$mode" "$work/$bad.log" "$work/coded.fit"
    done
    expect "$mode: a missing log refused" refused "$mode" "$work/missing.log" "$work/coded.fit"
    expect "$mode: a missing fit refused" refused "$mode" "$work/five.log" "$work/missing.fit"
done
expect "lane: no code on a fit with gain codes refused" refused lane "$work/none.log" "$work/coded.fit"
expect "model: no code on a fit with gain codes stays at its reference 3" 3 model "$work/none.log" "$work/coded.fit"
expect "model: ... or at its reference 2" 2 model "$work/none.log" "$work/coded2.fit"
expect "an unknown mode refused" refused signoff "$work/five.log" "$work/coded.fit"
echo "$failures failed"
[ "$failures" -eq 0 ]
