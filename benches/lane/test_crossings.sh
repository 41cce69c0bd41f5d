#!/usr/bin/env bash
# ============================================================================
# test_crossings.sh   crossed-corner headers, settings and table
# ============================================================================
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
script=$here/crossings.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$here/../lib/checks.sh"

# locked corner's header as sign-off writes it: MODEL VDD TEMP SCALE
corner_header() {
    printf '* %s\n.include %s/asap7/models/ngspice/7nm_%s.pm\n.option seed=1\n.temp %s\n.param vdd=%s\n' \
        "$1" "${PDK_ROOT:-/opt/pdk}" "$2" "$4" "$3"
    printf '.param rscale=%s\n.param cscale=%s\n.param cwire=1.5e-16\n.include "%s/spice/wires_single.sp"\n' \
        "$5" "$5" "$(cd "$here/../.." && pwd)"
}

# ----------------------------------------------------------------------------
# Headers: the locked corner with one thing changed
# ----------------------------------------------------------------------------

corner_header ss SS 0.665 100 1.15 > "$work/ss"
corner_header ff FF 0.735 0 0.85 > "$work/ff"

# check_header NAME BASE CHANGED...: the lines that differ from BASE's, title aside
check_header() {
    local name=$1 base=$2; shift 2
    if ! bash "$script" --header "$name" > "$work/$name" 2> "$work/err"; then
        fail "$name: header refused"
        return
    fi
    local changed
    changed=$(diff <(tail -n +2 "$work/$base") <(tail -n +2 "$work/$name") | sed -n 's/^> //p' | paste -sd'|')
    [ "$changed" = "$*" ] && pass "$name: $base with $*" || fail "$name: changed lines '$changed' against '$*'"
    [ "$(head -n 1 "$work/$name")" = "* $name" ] && pass "$name: title line" || fail "$name: title $(head -n 1 "$work/$name")"
}
check_header ss_cold ss ".temp 0"
check_header ss_rc_low ss ".param rscale=0.85|.param cscale=0.85"
check_header ff_rc_high ff ".param rscale=1.15|.param cscale=1.15"

# ff_hot_low is ff at 0.665 V and 100 C
bash "$script" --header ff_hot_low > "$work/ff_hot_low"
diff <(tail -n +2 "$work/ff") <(tail -n +2 "$work/ff_hot_low") | sed -n 's/^> //p' > "$work/hot"
[ "$(paste -sd'|' "$work/hot")" = ".temp 100|.param vdd=0.665" ] \
    && pass "ff_hot_low: ff with .temp 100 and vdd 0.665" || fail "ff_hot_low: $(paste -sd'|' "$work/hot")"

must_fail "an unknown crossing's header" --header ss_hot
must_fail "a locked corner's header" --header tt
must_fail "a header without a name" --header

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

bash "$script" --settings ss_rc_low /some/folder > "$work/settings"
for line in SIGNOFF_CORNER=ss_rc_low SIGNOFF_VDD=0.665 SIGNOFF_TEMP=100 SIGNOFF_RSCALE=0.85 SIGNOFF_CSCALE=0.85 \
    SIGNOFF_DIR=/some/folder/run SIGNOFF_HEADER=/some/folder/header.spice SIGNOFF_NETLIST=/some/folder/cells.spice; do
    grep -qx "$line" "$work/settings" && pass "ss_rc_low settings: $line" || fail "ss_rc_low settings lack $line"
done
bash "$script" --settings ss_cold /f | grep -qx SIGNOFF_TEMP=0 && pass "ss_cold at 0 C" || fail "ss_cold temperature"
must_fail "settings of an unknown crossing" --settings rc_low /some/folder

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# summary NAME H0 CODE HEIGHT
summary() {
    mkdir -p "$work/runs/$1"
    cat > "$work/runs/$1/summary.log" <<SUMMARY
crossing = $1
trained_h0_mv = $2
trained_h1_mv = -1.25
gain_code = $3
model_done = 1
model_eye_height_mv = $4
model_opening_ui = 0.3125
reach_max_mv = 61.04
reach_spare_mv = 25.5
reach_seeds = 32
dac_step_min_mv = 2.754
dac_step_max_mv = 3.061
slicer_noise_transient_mv_rms = 2.1
SUMMARY
}
summary ss_cold 58.34 2 80.5
summary ss_rc_low 27.81 7 38.1
if bash "$script" --table "$work/runs" ss_cold ss_rc_low > "$work/table" 2> "$work/err"; then
    row() { grep -F "$1" "$work/table" | sed 's/  */ /g'; }
    [ "$(row 'h0, h1')" = "h0, h1 at the trained code (mV) 58.3, -1.2 27.8, -1.2" ] \
        && pass "table: h0 and h1 in column order" || fail "table h0 row: $(row 'h0, h1')"
    [ "$(row 'gain code')" = "gain code trained on the model 2 7" ] && pass "table: gain codes" \
        || fail "table gain code row: $(row 'gain code')"
    [ "$(row 'eye height')" = "model eye height (mV) 80.5 38.1" ] && pass "table: eye heights" \
        || fail "table eye row: $(row 'eye height')"
    [ "$(row 'DAC step')" = "DAC step of 8 slicers (mV) 2.75-3.06 2.75-3.06" ] && pass "table: DAC steps" \
        || fail "table DAC row: $(row 'DAC step')"
    [ "$(grep -c '^=' "$work/table")" = 3 ] && [ "$(wc -l < "$work/table")" = 13 ] \
        && pass "table: three rules and nine rows" || fail "table layout: $(cat "$work/table")"
else
    fail "table refused: $(cat "$work/err")"
fi
bash "$script" --table "$work/runs" ss_rc_low ss_cold > "$work/swapped"
[ "$(grep -F 'gain code' "$work/swapped" | sed 's/  */ /g')" = "gain code trained on the model 7 2" ] \
    && pass "table: columns follow the names given" || fail "swapped table: $(cat "$work/swapped")"
sed -i '/^model_opening_ui/d' "$work/runs/ss_cold/summary.log"
must_fail "a summary without its opening" --table "$work/runs" ss_cold ss_rc_low
must_fail "a crossing without a summary" --table "$work/runs" ss_cold ff_rc_high

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

must_fail "an unknown crossing to run" ss_warm
must_fail "an unknown option" --run
CROSSING_JOBS=0 bash "$script" ss_cold > "$work/out" 2>&1 && fail "no cores accepted" || pass "no cores is refused"
CROSSING_LANE=ff_rc_high bash "$script" ss_cold > "$work/out" 2>&1 && fail "a lane outside the crossings accepted" \
    || pass "a lane crossing outside those run is refused"

echo "$failures failed"
[ "$failures" -eq 0 ]
