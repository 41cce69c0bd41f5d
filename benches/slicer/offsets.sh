#!/usr/bin/env bash
# ============================================================================
# offsets.sh   slicer offset before and after trim, fixed seeds
# ============================================================================
set -euo pipefail

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/spice.sh"

header=$(readable_file offsets.sh "$header")
netlist=$(readable_file offsets.sh "$netlist")
run=$(run_folder "$run")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

seeds=${OFFSET_SEEDS:-32}
jobs=${OFFSET_JOBS:-4}   # decks run at once, each with its share of the slicers
stage=${OFFSET_STAGE:-trim}   # before: the offsets before trim alone
sigma=7.07e-3            # per device, 10 mV per pair
seed=11
source_ohms=300
iref=50e-6
span=0.20                # offset search, -100 to +100 mV, 0.8 mV resolution
span_steps=8
trim_span=0.016          # residual search, -8 to +8 mV, 0.13 mV resolution
trim_steps=7

[[ "$seeds" =~ ^[0-9]+$ ]] && (( seeds >= 1 )) || { echo "offsets.sh: bad seed count '$seeds'" >&2; exit 2; }
[[ "$jobs" =~ ^[0-9]+$ ]] && (( jobs >= 1 )) || { echo "offsets.sh: bad job count '$jobs'" >&2; exit 2; }
[[ "$stage" =~ ^(trim|before)$ ]] || { echo "offsets.sh: OFFSET_STAGE must be trim or before" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Input common mode of the lane at this corner
# ----------------------------------------------------------------------------

# The front end's operating point sets the slicers' input common mode, which
# the DAC's trim common mode follows.
front_end_op "$run/op" "$header" "$netlist" "$here/../../spice/rx_lane.sp"
common_mode=$(slicer_common_mode "$run/op/nodes.txt")
echo "common_mode_v = $common_mode"

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# Park-Miller generator and Box-Muller, so the values do not depend on the awk
awk -v n="$((2 * seeds))" -v s="$seed" -v sigma="$sigma" 'BEGIN {
    state = s % 2147483647
    for (i = 0; i < n; i += 2) {
        state = (state * 16807) % 2147483647; u1 = state / 2147483647
        state = (state * 16807) % 2147483647; u2 = state / 2147483647
        r = sqrt(-2 * log(u1))
        printf "%.6e\n%.6e\n", sigma * r * cos(6.283185307179586 * u2), sigma * r * sin(6.283185307179586 * u2)
    }
}' > "$run/mismatch.txt"
mapfile -t dvt < "$run/mismatch.txt"
(( ${#dvt[@]} == 2 * seeds )) || { echo "offsets.sh: mismatch list is short" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# All slicers run side by side, each behind its own source resistors, and the
# searches below move every slicer's input or code in the same transient.
instances() {
    local i bit
    for ((i = 0; i < count; i++)); do
        echo "Vp$i  ip$i 0 $common_mode"
        echo "Vn$i  in$i 0 $common_mode"
        echo "Rp$i  ip$i sp$i $source_ohms"
        echo "Rn$i  in$i sn$i $source_ohms"
        for bit in 0 1 2 3 4 5; do
            if (( bit == 5 )); then echo "Vc${i}_$bit c${i}_$bit 0 {vdd}"; else echo "Vc${i}_$bit c${i}_$bit 0 0"; fi
        done
        echo "Xdac$i c${i}_0 c${i}_1 c${i}_2 c${i}_3 c${i}_4 c${i}_5 tp$i tn$i vbn vdd vss offset_dac"
        echo "Xsl$i  sp$i sn$i tp$i tn$i clk q$i qb$i vdd vss slicer dvtp=${dvt[$((2 * (first + i)))]} dvtn=${dvt[$((2 * (first + i) + 1))]}"
        echo "Xld$i  q$i vss vdd vss vss clk d$i vdd vss dfe_select"
        for net in sp$i sn$i tp$i tn$i q$i qb$i d$i; do
            echo "Cw_$net $net vss {cwire*wirefactor}"
        done
    done
}

# One transient, then q of every slicer averaged over the last two cycles.
# Against a 1 ps step, 2 ps gave every code and offset before trim as they
# were at tt and moved a residual by one search step at most.
sample() {
    local i
    echo "  tran 2p 0.6n"
    for ((i = 0; i < count; i++)); do
        echo "  let qa$i = -1"
        echo "  meas tran qa$i avg v(q$i) from=0.4n to=0.6n"
        echo "  if qa$i < -0.5"
        echo "    echo \"offset_error no average of q$i\""
        echo "    quit 1"
        echo "  end"
    done
}

# bisection of every slicer's differential input, result in the named vectors
bisect_inputs() {
    local name=$1 span=$2 steps=$3 i
    for ((i = 0; i < count; i++)); do
        echo "let lo$i = -$span/2"
        echo "let hi$i = $span/2"
    done
    echo "let k = 0"
    echo "while k < $steps"
    for ((i = 0; i < count; i++)); do
        echo "  let vp = vcm + (lo$i + hi$i)/4"
        echo "  let vn = vcm - (lo$i + hi$i)/4"
        echo "  alter vp$i dc = \$&vp"
        echo "  alter vn$i dc = \$&vn"
    done
    sample
    for ((i = 0; i < count; i++)); do
        echo "  let mid = (lo$i + hi$i)/2"
        echo "  if qa$i > 0.5*vsupply"
        echo "    let hi$i = mid"
        echo "  else"
        echo "    let lo$i = mid"
        echo "  end"
    done
    echo "  destroy all"
    echo "  let k = k + 1"
    echo "end"
    for ((i = 0; i < count; i++)); do
        echo "let ${name}$i = (lo$i + hi$i)/2"
        echo "if abs(${name}$i) > $span/2 - 1m"
        echo "  echo \"offset_error slicer $i has no trip point within the search span\""
        echo "  quit 1"
        echo "end"
    done
}

# DAC bits of slicer i from the control vector or expression given
set_code() {
    local i=$1 value=$2 b
    for b in 0 1 2 3 4 5; do
        echo "let level = vsupply*(floor($value/$((1 << b))) - 2*floor($value/$((2 << b))))"
        echo "alter vc${i}_$b dc = \$&level"
    done
}

# The calibration search of the logic: inputs shorted, six steps from the
# MSB, a bit kept when the slicer still reads one.
calibrate() {
    local i bit
    for ((i = 0; i < count; i++)); do
        echo "alter vp$i dc = \$&vcm"
        echo "alter vn$i dc = \$&vcm"
        echo "let code$i = 0"
    done
    for bit in 5 4 3 2 1 0; do
        for ((i = 0; i < count; i++)); do
            echo "let try = code$i + $((1 << bit))"
            set_code "$i" try
        done
        sample
        for ((i = 0; i < count; i++)); do
            echo "if qa$i > 0.5*vsupply"
            echo "  let code$i = code$i + $((1 << bit))"
            echo "end"
        done
        echo "destroy all"
    done
    for ((i = 0; i < count; i++)); do
        set_code "$i" "code$i"
    done
}

# The logic then counts one code above the search's result and keeps the
# code nearer equal ones and zeros, a tie the lower. ngspice's slicer is
# silent, so its counts at the two codes always tie. The bench stands for a
# slicer with noise, whose counts follow the distance of each code's trip
# point from zero, and keeps the code whose trip point is nearer, from both
# residuals measured here.
neighbour_codes() {
    local i
    for ((i = 0; i < count; i++)); do
        echo "let neighbour = code$i + 1"
        echo "if neighbour > 63"
        echo "  let neighbour = 63"
        echo "end"
        set_code "$i" neighbour
    done
}

nearer_codes() {
    local i
    for ((i = 0; i < count; i++)); do
        echo "if code$i < 63"
        echo "  if abs(above$i) < abs(after$i)"
        echo "    let code$i = code$i + 1"
        echo "    let after$i = above$i"
        echo "  end"
        echo "end"
    done
}

# With many slicers in one deck, an operating point can meet a singular
# matrix and then complete by gmin stepping. ngspice prints the warning
# inside the stepping or just before its start, so a warning is accepted
# when a stepping completes after it, and every other problem fails.
run_deck() {
    local deck=$1 log=$2
    if ! (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")" > "$log" 2>&1); then
        echo "offsets.sh: ngspice failed on $deck, see $log" >&2
        return 1
    fi
    awk '
        /Starting dynamic gmin stepping/ { stepping = 1; next }
        /Dynamic gmin stepping completed/ { stepping = 0; singular = 0; next }
        /singular matrix/ { singular = 1; next }
        tolower($0) ~ /(^|[^a-z_])error|aborted|timestep too small|singular matrix|no convergence|cannot open|could not find/ {
            print "offsets.sh: " $0 > "/dev/stderr"; bad = 1
        }
        END { if (singular) print "offsets.sh: singular matrix left unresolved" > "/dev/stderr"; exit bad || singular }
    ' "$log"
}

# one deck for slicers first .. first + count - 1, run in its own folder
group() {
    local first=$1 count=$2 dir=$3 i
    mkdir -p "$dir"
    spiceinit "$dir"
    local deck=$dir/offsets.sp
    {
        cat <<EOF
* slicer offset before and after trim
.include $header
.include $netlist

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vck      cks   0     pulse(0 {vdd} 100p 25p 25p 75p 200p)
Rck      cks   clk   50
Iref     vdd   ibias $iref
Xbias    ibias vbn vcm vdd vss bias_gen
Cw_clk   clk   vss   {cwire*wirefactor}
Cw_vbn   vbn   vss   {cwire*wirefactor}
Cw_ibias ibias vss   {cwire*wirefactor}

EOF
        instances
        cat <<EOF

.control
let vsupply = 0
let vcm = $common_mode
let k = 0
let vp = 0
let vn = 0
let mid = 0
let try = 0
let neighbour = 0
let level = 0
EOF
        for ((i = 0; i < count; i++)); do
            echo "let lo$i = 0"
            echo "let hi$i = 0"
            echo "let qa$i = 0"
            echo "let before$i = 0"
            echo "let after$i = 0"
            echo "let above$i = 0"
            echo "let code$i = 0"
        done
        echo "op"
        echo "let vsupply = v(vdd)"
        echo "destroy all"
        bisect_inputs before "$span" "$span_steps"
        if [ "$stage" = before ]; then
            for ((i = 0; i < count; i++)); do
                echo "let bmv = 1e3*before$i"
                echo "echo \"slicer $((first + i)) before_mv \$&bmv\""
            done
        else
            calibrate
            bisect_inputs after "$trim_span" "$trim_steps"
            neighbour_codes
            bisect_inputs above "$trim_span" "$trim_steps"
            nearer_codes
            for ((i = 0; i < count; i++)); do
                echo "let bmv = 1e3*before$i"
                echo "let amv = 1e3*after$i"
                echo "echo \"slicer $((first + i)) code \$&code$i before_mv \$&bmv after_mv \$&amv\""
            done
        fi
        echo "quit 0"
        echo ".endc"
        echo ".end"
    } > "$deck"

    local log=$dir/offsets.log
    run_deck "$deck" "$log" || return 1
    if grep -q '^offset_error' "$log"; then
        grep '^offset_error' "$log" >&2
        return 1
    fi
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

per_group=$(( (seeds + jobs - 1) / jobs ))
pids=()
for ((first = 0; first < seeds; first += per_group)); do
    count=$(( seeds - first < per_group ? seeds - first : per_group ))
    group "$first" "$count" "$run/group$first" &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
(( status == 0 )) || { echo "offsets.sh: a group of slicers failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if [ "$stage" = before ]; then
    cat "$run"/group*/offsets.log | grep '^slicer [0-9]* before_mv ' | sort -k2,2n > "$run/slicers.txt" || true
    awk -v n="$seeds" '
        NF == 4 && $3 == "before_mv" { count++; b = $4 < 0 ? -$4 : $4; if (b > worst) worst = b }
        END {
            if (count != n) { print "offsets.sh: " count " of " n " slicers reported" > "/dev/stderr"; exit 1 }
            printf "offset_mv = %.3f\nsamples = %d\n", worst, count
        }' "$run/slicers.txt"
    echo "bench_wall_s = $SECONDS"
    exit 0
fi
cat "$run"/group*/offsets.log | grep '^slicer [0-9]* code ' | sort -k2,2n > "$run/slicers.txt" || true
awk -v n="$seeds" '
    NF == 8 && $5 == "before_mv" && $7 == "after_mv" {
        count++
        b = $6 < 0 ? -$6 : $6; a = $8 < 0 ? -$8 : $8
        if (b > worst_before) worst_before = b
        if (a > worst_after) worst_after = a
    }
    END {
        if (count != n) { print "offsets.sh: " count " of " n " slicers reported" > "/dev/stderr"; exit 1 }
        printf "offset_mv = %.3f\nresidual_mv = %.3f\nsamples = %d\n", worst_before, worst_after, count
    }' "$run/slicers.txt"
echo "bench_wall_s = $SECONDS"
