#!/usr/bin/env bash
# ============================================================================
# host_cli_test.sh   miyori-link train on good and bad input
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

link=build/bin/miyori-link
fit=tests/cases/link/fit_tt.fit
work=build/tb/cli_test
[ -x "$link" ] || { echo "FAIL miyori-link is not built"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

failed=0
check() {
    local name=$1; shift
    if "$@"; then echo "ok $name"; else echo "FAIL $name"; failed=$((failed + 1)); fi
}

# status and output of one run
run() {
    local name=$1; shift
    "$link" train "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.status"
}
status() { [ "$(cat "$work/$1.status")" = "$2" ]; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out"; }

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

run garbled --fit tests/cases/model/garbled_wave.txt --out "$work/garbled"
check "garbled fit exits 1" status garbled 1
check "garbled fit prints no figure" test ! -s "$work/garbled.out"

run missing --fit "$work/none.fit" --out "$work/missing"
check "missing fit exits 1" status missing 1

run no_out --fit "$fit"
check "missing --out exits 1" status no_out 1

run slicer --fit "$fit" --out "$work/slicer" --offset-mv up4=10
check "unknown slicer exits 1" status slicer 1

run offset --fit "$fit" --out "$work/offset" --offset-mv up2
check "offset without a value exits 1" status offset 1

run bits --fit "$fit" --out "$work/bits" --bits "$work/none.bits"
check "missing bits file exits 1" status bits 1
check "missing bits file stops before training" test ! -s "$work/bits.out"

# ----------------------------------------------------------------------------
# Training to done
# ----------------------------------------------------------------------------

run done --fit "$fit" --out "$work/done"
check "training exits 0" status done 0
check "training ends in done" test "$(value done done)" = 1
names="done fail cause cause_index train_cycles train_us pi_code0 pi_code1 pi_code2 pi_code3 pi_en0 pi_en1
       pi_en2 pi_en3 pi_qi0 pi_qi1 pi_qi2 pi_qi3 pi_qq0 pi_qq1 pi_qq2 pi_qq3 dac_up0 dac_up1 dac_up2 dac_up3
       dac_dn0 dac_dn1 dac_dn2 dac_dn3 trim_up0 trim_up1 trim_up2 trim_up3 trim_dn0 trim_dn1 trim_dn2 trim_dn3
       h1_code h1_trained_phase_mv h1_pulse_mv opening_ui opening_phase rj_ui_rms sj_ui_pp sj_hz clock_jitter_ps_rms
       noise_mv_rms window_ps opening_stacked_ui stacked_eye_width_isi_ui stacked_rj_ui stacked_sj_ui_pp
       stacked_quantisation_ui
       stacked_centring_ui stacked_inl_ps stacked_step_max_ps stacked_centre_ps stacked_centre_code
       eye_height_mv eye_width_ui scan_centre_code scan_centre_mv scan_left_code scan_right_code scan_words
       gain_code gain_steps gain_codes_tried gain_held gain_limit gain_select_errors"
for k in 0 1 2 3; do
    for term in up_threshold_mv dn_threshold_mv span_ui centre_ps sampling_ps distance_ps step_ps reduction_ui \
                opening_ui; do
        names+=" phase${k}_$term"
    done
done
missing=0
for name in $names; do
    [ "$(awk -v name="$name" '$1 == name && $2 == "="' "$work/done.out" | wc -l)" = 1 ] || missing=$((missing + 1))
done
check "every figure printed once" test "$missing" = 0
check "a gain height is printed for each code tried" \
    test "$(grep -c '^gain_height_steps_[0-7] = ' "$work/done.out")" = "$(value done gain_codes_tried)"
check "gain_sel stayed one-hot" test "$(value done gain_select_errors)" = 0
check "train_us is train_cycles times 0.8 ns" \
    awk -v cycles="$(value done train_cycles)" -v us="$(value done train_us)" \
        'BEGIN { exit !(cycles > 0 && (us - cycles * 0.0008) ^ 2 < 1e-8) }'
check "opening_ui is the worst phase's opening" \
    awk -v opening="$(value done opening_ui)" -v worst="$(value done "phase$(value done opening_phase)_opening_ui")" \
        -v a="$(value done phase0_opening_ui)" -v b="$(value done phase1_opening_ui)" \
        -v c="$(value done phase2_opening_ui)" -v d="$(value done phase3_opening_ui)" \
        'BEGIN { low = a; if (b < low) low = b; if (c < low) low = c; if (d < low) low = d
                 exit !(opening == worst && opening == low) }'
check "each phase's opening is its span less its reduction" \
    awk -v s="$(value done phase2_span_ui)" -v r="$(value done phase2_reduction_ui)" \
        -v o="$(value done phase2_opening_ui)" 'BEGIN { exit !((s - r - o) ^ 2 < 1e-10) }'
check "the window is the fit's integration time" \
    test "$(value done window_ps)" = "$(awk '$1 == "integration_ps" { print $2 }' "$fit")"
check "the receiver jitter is the fit's clock jitter" \
    awk -v printed="$(value done clock_jitter_ps_rms)" -v fit="$(awk '$1 == "clock_jitter_ps" { print $2 }' "$fit")" \
        'BEGIN { exit !(printed != "" && fit != "" && (printed - fit) ^ 2 < 1e-12) }'
check "h1 at the trained phase is printed, a few mV below zero on the tt fit" \
    awk -v seen="$(value done h1_trained_phase_mv)" 'BEGIN { exit !(seen == seen + 0 && seen < 0 && seen > -10) }'
check "bathtub holds 64 codes" test "$(grep -vc '^#' "$work/done/bathtub.txt")" = 64
check "eye2d holds the trained code" \
    awk -v code="$(value done scan_centre_code)" '!/^#/ && $1 == code { found = 1 } END { exit !found }' \
        "$work/done/eye2d.txt"

# The synthetic fit's h1_mv is read one UI after its largest sample.
run synthetic --fit tests/cases/model/synthetic.fit --out "$work/synthetic"
check "pulse h1 of the synthetic fit is -4.520 mV" \
    awk -v pulse="$(value synthetic h1_pulse_mv)" 'BEGIN { exit !((pulse + 4.520) ^ 2 < 1e-6) }'

# Gain codes: the search goes back one from the last code it measured, whose
# reach passed the limit. No register holds the reach, which is never below
# the height, so every code below the last has a height within the limit.
run gain --fit tests/cases/link_gain/fit_tt.fit --out "$work/gain"
check "gain fit trains to done" test "$(value gain done)" = 1
check "gain fit keeps the code below the last measured, all heights below it within the limit" \
    awk -v limit="$(value gain gain_limit)" -v code="$(value gain gain_code)" \
        -v tried="$(value gain gain_codes_tried)" -v steps="$(value gain gain_steps)" '
        $1 ~ /^gain_height_steps_[0-7]$/ { height[substr($1, 19) + 0] = $3 }
        END {
            last = tried - 1
            for (k = 0; k < last; k++) if (!(k in height) || height[k] > limit) bad = 1
            exit !(limit > 0 && last > 0 && !bad && code == last - 1 && steps == last + 1) }' "$work/gain.out"
check "gain fit heights grow with the code" \
    awk '$1 ~ /^gain_height_steps_[0-7]$/ { if (n++ && $3 <= last) bad = 1; last = $3 } END { exit bad || n < 2 }' \
        "$work/gain.out"

# quiet scan: same training, the scan without the model's noise
run quiet --fit "$fit" --out "$work/quiet" --quiet-scan
check "quiet scan trains to the same codes" \
    test "$(value quiet pi_code0)/$(value quiet dac_up0)" = "$(value done pi_code0)/$(value done dac_up0)"
check "quiet scan says so" test "$(value quiet scan_noise)/$(value done scan_noise)" = 0/1
check "quiet scan opens at least as far" \
    awk -v quiet="$(value quiet scan_centre_mv)" -v noisy="$(value done scan_centre_mv)" \
        'BEGIN { exit !(quiet >= noisy && quiet > 0) }'

# ----------------------------------------------------------------------------
# Training trace
# ----------------------------------------------------------------------------

trace=$work/trace/training.txt
codes="pi_code0 pi_code1 pi_code2 pi_code3 dac_up0 dac_up1 dac_up2 dac_up3 dac_dn0 dac_dn1 dac_dn2 dac_dn3 h1_code"
printed=$(for name in $codes; do printf '%s ' "$(value done "$name")"; done)

run trace --fit "$fit" --out "$work/trace" --trace
check "trace run exits 0" status trace 0
check "trace run prints the same figures" cmp -s "$work/done.out" "$work/trace.out"
check "trace is written" test -s "$trace"
check "trace header names miyori-link" grep -q '^# .*written by miyori-link' "$trace"
check "trace lines hold 15 numbers" \
    awk '!/^#/ { lines++; for (i = 1; i <= NF; ++i) if ($i !~ /^-?[0-9.]+$/) bad = 1; if (NF != 15) bad = 1 }
         END { exit bad || lines < 2 }' "$trace"
check "trace time never decreases" \
    awk '!/^#/ { if (lines++ && $1 < last) bad = 1; last = $1 } END { exit bad || lines < 2 }' "$trace"
check "trace starts at 0 in step 0" test "$(grep -v '^#' "$trace" | head -1 | cut -d' ' -f1-2)" = "0.0000 0"
check "trace ends in step 6" test "$(tail -1 "$trace" | cut -d' ' -f2)" = 6
check "trace ends at the trained codes" test "$(tail -1 "$trace" | cut -d' ' -f3-) " = "$printed"
check "trace ends at train_us within one word" \
    awk -v us="$(value done train_us)" -v last="$(tail -1 "$trace" | cut -d' ' -f1)" \
        'BEGIN { exit !(us > 0 && (last - us) ^ 2 <= 0.0008 ^ 2) }'
check "no trace without --trace" test ! -e "$work/done/training.txt"

run retrain --fit "$fit" --out "$work/trace"
check "a run without --trace removes an earlier trace" test ! -e "$trace"

run silent_trace --fit "$fit" --out "$work/silent_trace" --no-input --trace
check "failed training traces to step 7" test "$(tail -1 "$work/silent_trace/training.txt" | cut -d' ' -f2)" = 7

touch "$work/plain_file"
run unwritable --fit "$fit" --out "$work/plain_file/out"
check "unwritable --out exits 1" status unwritable 1
run unwritable_trace --fit "$fit" --out "$work/plain_file/out" --trace
check "unwritable --out with --trace exits 1" status unwritable_trace 1
check "unwritable --out prints no figure" test ! -s "$work/unwritable_trace.out"

# ----------------------------------------------------------------------------
# Training to fail
# ----------------------------------------------------------------------------

run silent --fit "$fit" --out "$work/done" --no-input
check "no input exits 0" status silent 0
check "no input ends in fail with cause 3" test "$(value silent fail)/$(value silent cause)" = 1/3
check "no input leaves no bathtub" test ! -e "$work/done/bathtub.txt"
check "no input prints the scan as nan" test "$(value silent scan_centre_mv)" = nan
check "no input prints the h1 at the trained phase as nan" test "$(value silent h1_trained_phase_mv)" = nan
check "no input prints the opening as nan" test "$(value silent opening_ui)/$(value silent phase3_span_ui)" = nan/nan
check "no input still prints the stacked bound" awk -v x="$(value silent opening_stacked_ui)" 'BEGIN { exit !(x == x + 0) }'

[ "$failed" -eq 0 ]
