# ============================================================================
# spice.sh   ngspice helpers shared by the bench scripts
# ============================================================================

number_pattern='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'

# ----------------------------------------------------------------------------
# Arguments and run folders
# ----------------------------------------------------------------------------

# argument_count WANTED GIVEN USAGE: exit 2 with the usage line on another count
argument_count() {
    local wanted=$1 given=$2 usage=$3
    [ "$given" -eq "$wanted" ] || { echo "$usage" >&2; exit 2; }
}

# require_number SCRIPT VALUE: exit 2 unless VALUE is a decimal number
require_number() {
    local script=$1 value=$2
    [[ "$value" =~ $number_pattern ]] || { echo "$script: '$value' is not a number" >&2; exit 2; }
}

# require_tool SCRIPT PROGRAM: exit 1 unless the built PROGRAM is there
require_tool() {
    local script=$1 program=$2
    [ -x "$program" ] || { echo "$script: $program is missing, run make model" >&2; exit 1; }
}

# The two below are called in $(...), where set -e does not reach, so every
# step returns its own failure.

# readable_file SCRIPT FILE: absolute path of a readable file
readable_file() {
    local script=$1 file=$2
    [ -r "$file" ] || { echo "$script: cannot read $file" >&2; return 1; }
    realpath "$file"
}

# run_folder DIR: the folder, made and given its .spiceinit, as an absolute path
run_folder() {
    local dir
    mkdir -p "$1" && dir=$(realpath "$1") && spiceinit "$dir" || return 1
    echo "$dir"
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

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

# Run a deck whose tran line ends in "0 CAPp uic" (a maximum step of CAP ps).
# When ngspice stops on a time step too small, the stopped log is kept as
# LOG.stopped, the deck runs once more with its tran line at the default
# maximum step, its print step, and DECK's name with .rerun in place of .sp
# is written. Any other failure fails.
run_ngspice_or_finer() {
    local deck=$1 log=$2 cap=$3
    local rerun=${deck%.sp}.rerun
    rm -f "$rerun" "$log.stopped"
    if run_ngspice "$deck" "$log"; then
        return 0
    fi
    grep -qi 'timestep too small' "$log" || return 1
    local cap_pattern=${cap//./\\.}
    grep -q "^tran [^ ]* [^ ]* 0 ${cap_pattern}p uic\$" "$deck" \
        || { echo "spice.sh: no tran line with a ${cap} ps cap in $deck" >&2; return 1; }
    mv "$log" "$log.stopped"
    sed -i "s/^\(tran [^ ]* [^ ]*\) 0 ${cap_pattern}p uic\$/\1 uic/" "$deck"
    echo "stopped on a time step too small at a ${cap} ps cap, run again at the print step" > "$rerun"
    echo "spice.sh: $deck stopped at a ${cap} ps cap and runs again" >&2
    run_ngspice "$deck" "$log"
}

# CPU seconds of the calling shell's finished children into cpu_seconds,
# through FILE. 'times' in a subshell counts that subshell's children alone,
# so this is called directly and never in $(...).
children_cpu() {
    local script=$1 file=$2
    times > "$file"
    cpu_seconds=$(awk 'NR == 2 {
        split($1, u, "m"); split($2, s, "m"); sub(/s/, "", u[2]); sub(/s/, "", s[2])
        printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$file")
    [[ "$cpu_seconds" =~ $number_pattern ]] || { echo "$script: no CPU time in $file" >&2; return 1; }
}

# value of 'name = number' in a log; fails when absent or not a number
figure() {
    local name=$1 log=$2
    local value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {v = $3} END {print v}' "$log")
    if ! [[ "$value" =~ $number_pattern ]]; then
        echo "figure '$name' missing or not a number in $log" >&2
        return 1
    fi
    echo "$value"
}

# Instance lines of bias, termination and both CTLE stages from rx_lane.sp,
# on the bench nodes vdd_lane and 0
front_end_instances() {
    local lane=$1
    [ -r "$lane" ] || { echo "spice.sh: cannot read $lane" >&2; return 1; }
    awk '/^X(bias|term|ctle1|ctle2) / {$0 = " " $0 " "; gsub(/ vdd /, " vdd_lane "); gsub(/ vss /, " 0 "); sub(/^ /, ""); print}' \
        "$lane"
}

# Front end on its own supplies: title, includes, any lines the caller adds
# (a source and channel), the 50 uA reference and the rx_lane instances
front_end_deck() {
    local title=$1 header=$2 netlist=$3 lane=$4
    shift 4
    echo "* $title"
    echo ".include $header"
    echo ".include $netlist"
    [ $# -eq 0 ] || printf '%s\n' "$@"
    echo "Vdd  vdd_lane 0 {vdd}"
    echo "Vbch vddb 0 {vdd}"
    echo "Iref vddb ibias 50e-6"
    echo "Vcal cal_short 0 0"
    gain_sources "${FRONT_END_GAIN:-3}" || return 1
    front_end_instances "$lane"
}

# Static one-hot tap selects of rx_term for gain code CODE (0 to 7)
gain_sources() {
    local code=$1 k
    [[ "$code" =~ ^[0-7]$ ]] || { echo "spice.sh: gain code '$code' is not 0 to 7" >&2; return 1; }
    for k in 0 1 2 3 4 5 6 7; do
        if [ "$k" = "$code" ]; then echo "Vgsel$k gsel$k 0 {vdd}"; else echo "Vgsel$k gsel$k 0 0"; fi
    done
}

# Operating point of that deck, its nodes in DIR/nodes.txt
front_end_op() {
    local dir=$1
    shift
    mkdir -p "$dir" || return 1
    {
        front_end_deck "front end operating point" "$@" || return 1
        echo ".control"
        echo "op"
        echo "print all > $dir/nodes.txt"
        echo ".endc"
        echo ".end"
    } > "$dir/op.sp" || return 1
    run_ngspice "$dir/op.sp" "$dir/op.log" || return 1
    grep -Eq '^(v\()?vbn\)? += ' "$dir/nodes.txt" 2> /dev/null \
        || { echo "spice.sh: no operating point in $dir/nodes.txt" >&2; return 1; }
}

# Slicer input common mode from 'print all' of an operating point
slicer_common_mode() {
    local nodes=$1 cm
    cm=$(awk '$1 == "slp" || $1 == "sln" || $1 == "v(slp)" || $1 == "v(sln)" {sum += $3; n++}
              END {if (n == 2) printf "%.4f", sum / 2}' "$nodes")
    [ -n "$cm" ] || { echo "spice.sh: no slicer common mode in $nodes" >&2; return 1; }
    echo "$cm"
}
