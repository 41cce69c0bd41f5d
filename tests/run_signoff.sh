#!/usr/bin/env bash
# ============================================================================
# run_signoff.sh   whole sign-off run, then the open list
# ============================================================================
set -uo pipefail

config=${1:?configuration}
log=build/signoff-run.log
mkdir -p build

# Sign-off hands one slot to each bench run, while the model, lane and dac
# benches run their own block runs on every core and the block benches run
# niced. With a slot a core, niced benches waiting for the cores hold slots
# that the flow and two corners' model benches queue behind, so sign-off
# gets three slots a core. On eight cores every run then starts at once.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
signoff run "$config" -j "$(( 3 * cores ))" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

echo
echo "---- signoff/pending (every row, cell and fault not met or not built) ----"
cat signoff/pending
echo

verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -n 1)
if [ -z "$verdict" ]; then
    echo "no verdict line in the sign-off output"
    exit 1
fi
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "sign-off verdict: $verdict"; exit 1 ;;
esac
[ "$status" -eq 0 ] || { echo "signoff exited $status"; exit "$status"; }
echo "sign-off verdict: $verdict"
