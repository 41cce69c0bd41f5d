#!/usr/bin/env bash
# ============================================================================
# reset_test.sh   Icarus reset test of rx_logic, unknown output count
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/logic/reset}
mkdir -p "$work"
log=$work/reset_test.log

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "reset_test: $tool is not on PATH" >&2; exit 1; }
done

if ! (cd "$root" && iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_test.vvp" -s reset_test tb/reset_test.sv rtl/*.sv) > "$log" 2>&1; then
    cat "$log"
    echo "reset_test: compile failed" >&2
    exit 1
fi
vvp -n "$work/reset_test.vvp" >> "$log" 2>&1
status=$?
grep -E '^[a-z_]+ = ' "$log"

# a missing count is a failure, never a zero
count=$(awk '$1 == "unknown_outputs" && $2 == "=" {print $3}' "$log" | tail -n 1)
if [ -z "$count" ] || ! [[ "$count" =~ ^[0-9]+$ ]]; then
    echo "reset_test: no unknown_outputs line (exit $status)" >&2
    exit 1
fi
if [ "$status" -ne 0 ] || [ "$count" -ne 0 ]; then
    echo "reset_test: $count unknown output bits, exit $status" >&2
    exit 1
fi
