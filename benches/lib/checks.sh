# ============================================================================
# checks.sh   ok and FAIL lines of the bench script tests
# ============================================================================

failures=0

pass() { echo "ok   $1"; }
fail() { echo "FAIL $1"; failures=$((failures + 1)); }

# must_fail WHAT ARGS...: $script exits non-zero on ARGS, its output in $work/out
must_fail() {
    local what=$1; shift
    if bash "$script" "$@" > "$work/out" 2>&1; then fail "$what: accepted"; else pass "$what is refused"; fi
}
