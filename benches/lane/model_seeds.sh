#!/usr/bin/env bash
# ============================================================================
# model_seeds.sh   opening at 1e-12 over seeded trainings of one fit
# ============================================================================
set -euo pipefail

usage="usage: model_seeds.sh FIT RUNDIR [SEEDS] | model_seeds.sh --summary OPENINGS"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

# mean, sample standard deviation and extremes of the 'seed opening' lines
summary() {
    awk '
        NF == 0 || $1 ~ /^#/ { next }
        NF != 2 || $1 !~ /^[0-9]+$/ || $2 !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ {
            print "model_seeds.sh: garbled line: " $0 > "/dev/stderr"; bad = 1; exit 1
        }
        {
            n++; sum += $2; squares += $2 * $2
            if (n == 1 || $2 < low) { low = $2; lowest = $1 }
            if (n == 1 || $2 > high) { high = $2; highest = $1 }
        }
        END {
            if (bad) exit 1
            if (n < 2) { print "model_seeds.sh: fewer than two seeds" > "/dev/stderr"; exit 1 }
            mean = sum / n
            spread = squares - n * mean * mean
            if (spread < 0) spread = 0
            printf "seed_count = %d\nseed_opening_mean_ui = %.4f\nseed_opening_sd_ui = %.4f\n", n, mean, sqrt(spread / (n - 1))
            printf "seed_opening_min_ui = %.4f\nseed_opening_min_seed = %d\n", low, lowest
            printf "seed_opening_max_ui = %.4f\nseed_opening_max_seed = %d\n", high, highest
        }' "$1"
}

if [ "${1:-}" = --summary ]; then
    argument_count 2 $# "$usage"
    openings=$(readable_file model_seeds.sh "$2")
    summary "$openings"
    exit
fi

# ----------------------------------------------------------------------------
# Trainings
# ----------------------------------------------------------------------------

[ $# -eq 2 ] || [ $# -eq 3 ] || { echo "$usage" >&2; exit 2; }
fit=$(readable_file model_seeds.sh "$1")
run=$(run_folder "$2")
seeds=${3:-8}
[[ "$seeds" =~ ^[1-9][0-9]*$ ]] && (( seeds >= 2 )) || { echo "model_seeds.sh: SEEDS must be 2 or more" >&2; exit 2; }
require_tool model_seeds.sh "$bin/miyori-link"

: > "$run/openings.txt"
for ((seed = 1; seed <= seeds; seed++)); do
    "$bin/miyori-link" train --fit "$fit" --out "$run/seed$seed" --seed "$seed" \
        > "$run/seed$seed.log" 2> "$run/seed$seed.err" \
        || { cat "$run/seed$seed.err" >&2; echo "model_seeds.sh: training of seed $seed failed" >&2; exit 1; }
    [ "$(figure done "$run/seed$seed.log")" = 1 ] \
        || { echo "model_seeds.sh: seed $seed did not train to done" >&2; exit 1; }
    echo "$seed $(figure opening_ui "$run/seed$seed.log")" >> "$run/openings.txt"
done
awk '{printf "seed %d opening_ui = %s\n", $1, $2}' "$run/openings.txt"
summary "$run/openings.txt"
