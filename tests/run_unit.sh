#!/usr/bin/env bash
# ============================================================================
# run_unit.sh   every unit-test suite, one summary line
# ============================================================================
set -uo pipefail

passed=0
failed=0

# A suite started early runs in the background, and its summary is read at
# its own place in the list.
declare -A early
start_early() {
    local name=$1; shift
    mkdir -p build/unit
    ( "$@" > "build/unit/$name.log" 2>&1 ) &
    early[$name]=$!
}

# run_or_wait NAME LOG COMMAND...: the exit status of a suite started early,
# or of COMMAND run now into LOG
run_or_wait() {
    local name=$1 log=$2; shift 2
    mkdir -p build/unit
    if [ -n "${early[$name]:-}" ]; then
        wait "${early[$name]}"
    else
        "$@" > "$log" 2>&1
    fi
}

# suites print their own 'N passed, N failed' as the last such line
run_suite() {
    local name=$1; shift
    local log=build/unit/$name.log
    echo "== $name"
    local status
    run_or_wait "$name" "$log" "$@"
    status=$?
    local line
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
    tail -n 25 "$log"
    if [ -z "$line" ]; then
        echo "$name: no summary line, counted as one failure"
        failed=$((failed + 1))
        return
    fi
    local p f
    p=$(echo "$line" | awk '{print $1}')
    f=$(echo "$line" | awk '{print $3}')
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "$name: exit $status with no failure counted, counted as one failure"
        f=1
    fi
    passed=$((passed + p))
    failed=$((failed + f))
}

# bench scripts print one 'ok' or 'FAIL' line a check
run_checks() {
    local name=$1; shift
    local log=build/unit/$name.log
    echo "== $name"
    local status
    run_or_wait "$name" "$log" "$@"
    status=$?
    local p f
    p=$(grep -c '^ok ' "$log")
    f=$(grep -c '^FAIL' "$log")
    tail -n 5 "$log"
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "$name: exit $status with no failure counted, counted as one failure"
        f=1
    fi
    if [ "$p" -eq 0 ] && [ "$f" -eq 0 ]; then
        echo "$name: no check ran, counted as one failure"
        f=1
    fi
    passed=$((passed + p))
    failed=$((failed + f))
}

# The module tests of the logic take longest and share no build with the rest.
# The script tests use only the tools that the model target built, so they
# start early too; the model and link suites build, so they run in turn.
start_early logic    make -s logic-tests
start_early spice    bash benches/lib/test_spice.sh
start_early phases   bash benches/phases/test_window.sh
start_early trip     bash benches/slicer/test_trip.sh
start_early dac      bash benches/slicer/test_dac.sh
start_early offsets  bash benches/slicer/test_offsets.sh
start_early kickback bash benches/slicer/test_kickback.sh
start_early noise    bash benches/lane/test_slicer_noise_transient.sh
start_early seeds    bash benches/lane/test_model_seeds.sh
start_early gain     bash benches/lane/test_gain_code.sh
start_early crossings bash benches/lane/test_crossings.sh
start_early split    bash benches/frontend/test_noise_split.sh
start_early jitter   bash benches/clock/test_clock_jitter.sh
start_early link-cli bash tb/host_cli_test.sh
start_early lint     bash -c 'make -s logic-lint && echo "ok verilator icarus yosys"'
start_early flow     bash flow/test_flow.sh

run_suite model      make -s -C model -j"$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)" test
run_checks spice    bash benches/lib/test_spice.sh
run_checks phases    bash benches/phases/test_window.sh
run_checks trip      bash benches/slicer/test_trip.sh
run_checks dac       bash benches/slicer/test_dac.sh
run_checks offsets   bash benches/slicer/test_offsets.sh
run_checks kickback  bash benches/slicer/test_kickback.sh
run_checks noise     bash benches/lane/test_slicer_noise_transient.sh
run_checks seeds     bash benches/lane/test_model_seeds.sh
run_checks gain     bash benches/lane/test_gain_code.sh
run_checks crossings bash benches/lane/test_crossings.sh
run_checks split     bash benches/frontend/test_noise_split.sh
run_checks jitter    bash benches/clock/test_clock_jitter.sh
run_suite link       make -s link-test
run_checks link-cli  bash tb/host_cli_test.sh
run_suite logic      make -s logic-tests
run_checks lint      bash -c 'make -s logic-lint && echo "ok verilator icarus yosys"'
run_checks flow      bash flow/test_flow.sh

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
