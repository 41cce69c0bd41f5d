#!/usr/bin/env bash
# ============================================================================
# run_signoff.sh   whole sign-off run, then the open list
# ============================================================================
set -uo pipefail

config=${1:?configuration}
log=build/signoff-run.log
mkdir -p build

signoff run "$config" 2>&1 | tee "$log"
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
