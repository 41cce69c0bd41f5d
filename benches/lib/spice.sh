# ============================================================================
# spice.sh   ngspice helpers shared by the bench scripts
# ============================================================================

# .spiceinit for a run folder
spiceinit() {
    local dir=$1
    local osdi=${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
    [ -r "$osdi" ] || { echo "spice.sh: $osdi is missing" >&2; return 1; }
    printf 'set num_threads=1\nosdi %s\n' "$osdi" > "$dir/.spiceinit"
}

# Run one deck in its own folder. ASAP7 aborts with exit code 0, so the log
# is read for errors as well as the exit code.
run_ngspice() {
    local deck=$1 log=$2
    local dir
    dir=$(dirname "$deck")
    [ -r "$dir/.spiceinit" ] || spiceinit "$dir"
    if ! (cd "$dir" && ngspice -b "$(basename "$deck")" > "$log" 2>&1); then
        echo "ngspice failed on $deck, see $log" >&2
        return 1
    fi
    if grep -Eiq '(^|[^a-z_])error|aborted|timestep too small|no convergence|cannot open|could not find' "$log"; then
        echo "ngspice reported a problem on $deck:" >&2
        grep -Ei '(^|[^a-z_])error|aborted|timestep too small|no convergence|cannot open|could not find' "$log" | head -n 5 >&2
        return 1
    fi
}

# value of 'name = number' in a log; fails when absent or not a number
figure() {
    local name=$1 log=$2
    local value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {v = $3} END {print v}' "$log")
    if ! [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "figure '$name' missing or not a number in $log" >&2
        return 1
    fi
    echo "$value"
}
