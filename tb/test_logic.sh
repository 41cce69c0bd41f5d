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

# runs at a time, every run at once unless LOGIC_JOBS is set
jobs=${LOGIC_JOBS:-0}
[[ "$jobs" =~ ^[0-9]+$ ]] || { echo "FAIL LOGIC_JOBS must be a count, got '$jobs'"; echo "0 passed, 1 failed"; exit 1; }

# test name, its runs (plusargs, one word a run, '-' for none) and the RTL
# it needs. The bring-up cases run in five parts side by side.
suites=(
    "test_pi_drive   -              rtl/pi_drive.sv"
    "test_prbs_check -              rtl/prbs_check.sv"
    "test_rx_word    -              rtl/rx_word.sv"
    "test_rx_regs    -              rtl/*.sv"
    "test_bringup    part=1,part=2,part=3,part=4,part=5 rtl/*.sv"
)

passed=0
failed=0
runs=()
for entry in "${suites[@]}"; do
    read -r name plusargs sources <<< "$entry"
    # shellcheck disable=SC2086
    if ! (cd "$root" && iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" -s "$name" "tb/$name.sv" $sources) \
        > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"
        echo "FAIL $name does not compile"
        failed=$((failed + 1))
        continue
    fi
    IFS=, read -r -a parts <<< "$plusargs"
    for plusarg in "${parts[@]}"; do
        if [ "$plusarg" = - ]; then run=$name; args=(); else run=$name.${plusarg#*=}; args=("+$plusarg"); fi
        cat "$work/$name.compile.log" > "$work/$run.log"
        rm -f "$work/$run.status"
        while (( jobs > 0 && $(jobs -rp | wc -l) >= jobs )); do sleep 0.2; done
        ( vvp -n "$work/$name.vvp" "${args[@]}" >> "$work/$run.log" 2>&1; echo $? > "$work/$run.status" ) &
        runs+=("$run:$!")
    done
done

# every run is read, in the order of the list, once all have ended
for entry in "${runs[@]}"; do
    run=${entry%%:*}
    wait "${entry##*:}"
    status=$(cat "$work/$run.status" 2> /dev/null || echo 1)
    log=$work/$run.log
    echo "== $run"
    grep -E '^(ok|FAIL) |^     ' "$log"

    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "FAIL $run printed no summary (exit $status)"
        failed=$((failed + 1))
        continue
    fi
    suite_passed=$(echo "$line" | awk '{print $1}')
    suite_failed=$(echo "$line" | awk '{print $3}')
    if [ "$status" -ne 0 ] && [ "$suite_failed" -eq 0 ]; then
        echo "FAIL $run exited $status with no failure counted"
        suite_failed=1
    fi
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
