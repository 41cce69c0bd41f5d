#!/usr/bin/env bash
# ============================================================================
# test_model_seeds.sh   summary of the seeded openings
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
script=$here/model_seeds.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$here/../lib/checks.sh"

# value NAME: a figure of the last summary
value() { awk -v n="$1" '$1 == n && $2 == "=" {print $3}' "$work/out"; }

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# 0.10, 0.30 and 0.20: mean 0.20, sample deviation 0.10, in both orders
printf '1 0.10\n2 0.30\n3 0.20\n' > "$work/rising.txt"
printf '# openings\n1 0.30\n2 0.10\n\n3 0.20\n' > "$work/falling.txt"
for order in rising falling; do
    if bash "$script" --summary "$work/$order.txt" > "$work/out" 2>&1; then
        [ "$(value seed_opening_mean_ui)" = 0.2000 ] && [ "$(value seed_opening_sd_ui)" = 0.1000 ] \
            && pass "$order: mean 0.20 and deviation 0.10" || fail "$order: $(tr '\n' ' ' < "$work/out")"
        [ "$(value seed_opening_min_ui)" = 0.1000 ] && [ "$(value seed_opening_max_ui)" = 0.3000 ] \
            && pass "$order: least 0.10 and largest 0.30" || fail "$order: extremes $(tr '\n' ' ' < "$work/out")"
    else
        fail "$order: refused"
    fi
done
bash "$script" --summary "$work/rising.txt" > "$work/out" 2>&1
[ "$(value seed_opening_min_seed)" = 1 ] && [ "$(value seed_opening_max_seed)" = 2 ] \
    && pass "the seeds of the extremes" || fail "seeds of the extremes: $(tr '\n' ' ' < "$work/out")"
bash "$script" --summary "$work/falling.txt" > "$work/out" 2>&1
[ "$(value seed_opening_min_seed)" = 2 ] && [ "$(value seed_opening_max_seed)" = 1 ] \
    && pass "the seeds of the extremes, other order" || fail "seeds of the extremes: $(tr '\n' ' ' < "$work/out")"

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

printf '1 0.10\n2 wide\n' > "$work/word.txt"
printf '1 0.10\n2 0.20 0.30\n' > "$work/extra.txt"
printf '1 0.10\n' > "$work/one.txt"
must_fail "a word for an opening" --summary "$work/word.txt"
must_fail "a line with an extra field" --summary "$work/extra.txt"
must_fail "a single seed" --summary "$work/one.txt"
must_fail "a missing file" --summary "$work/none.txt"
must_fail "a missing fit" "$work/none.fit" "$work/run"
must_fail "one seed asked for" "$work/rising.txt" "$work/run" 1

echo "$failures failed"
[ "$failures" -eq 0 ]
