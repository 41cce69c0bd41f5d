#!/usr/bin/env bash
# ============================================================================
# test_logic.sh   directed Icarus tests of the rx_logic modules
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/logic/tests}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "FAIL $tool is not on PATH"; echo "0 passed, 1 failed"; exit 1; }
done

# test name and the RTL it needs
suites=(
    "test_pi_drive   rtl/pi_drive.sv"
    "test_prbs_check rtl/prbs_check.sv"
    "test_rx_word    rtl/rx_word.sv"
    "test_rx_regs    rtl/*.sv"
    "test_bringup    rtl/*.sv"
)

passed=0
failed=0
for entry in "${suites[@]}"; do
    read -r name sources <<< "$entry"
    log=$work/$name.log
    echo "== $name"

    # shellcheck disable=SC2086
    if ! (cd "$root" && iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" -s "$name" "tb/$name.sv" $sources) > "$log" 2>&1; then
        cat "$log"
        echo "FAIL $name does not compile"
        failed=$((failed + 1))
        continue
    fi
    vvp -n "$work/$name.vvp" >> "$log" 2>&1
    status=$?
    grep -E '^(ok|FAIL) |^     ' "$log"

    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "FAIL $name printed no summary (exit $status)"
        failed=$((failed + 1))
        continue
    fi
    suite_passed=$(echo "$line" | awk '{print $1}')
    suite_failed=$(echo "$line" | awk '{print $3}')
    if [ "$status" -ne 0 ] && [ "$suite_failed" -eq 0 ]; then
        echo "FAIL $name exited $status with no failure counted"
        suite_failed=1
    fi
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
