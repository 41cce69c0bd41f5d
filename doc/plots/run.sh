#!/usr/bin/env bash
# ============================================================================
# run.sh   regenerate the committed plots
# ============================================================================
set -euo pipefail

usage="usage: run.sh [--out DIR] [--work DIR] [LANE_PARENT | TT_RUN SS_RUN FF_RUN]"
out=doc/plots
work=build/plots
while [ $# -gt 0 ]; do
    case $1 in
        --out)  [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; out=$2; shift 2 ;;
        --work) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; work=$2; shift 2 ;;
        -*)     echo "$usage" >&2; exit 2 ;;
        *)      break ;;
    esac
done

# The eyes come from the lane runs of the three corners, by default those of
# the last whole sign-off run.
corners=(tt ss ff)
case $# in
    0|1) parent=${1:-build/signoff/miyori/spec/lane}
         lane_runs=("$parent/tt" "$parent/ss" "$parent/ff") ;;
    3)   lane_runs=("$@") ;;
    *)   echo "$usage" >&2; exit 2 ;;
esac

command -v gnuplot > /dev/null || { echo "run.sh: gnuplot is missing (Debian gnuplot-nox)" >&2; exit 1; }

# lane runs, all checked before any plot is written
for index in 0 1 2; do
    corner=${corners[index]}
    run=${lane_runs[index]}
    dump=$run/lane/eye_dump.txt
    [ -r "$dump" ] || { echo "run.sh: no eye dump at $dump, run the lane at $corner first" >&2; exit 1; }
    fitted=$(awk '$1 == "corner" { print $2; exit }' "$run/fit.txt" 2> /dev/null || true)
    [ "$fitted" = "$corner" ] || { echo "run.sh: $run/fit.txt names corner '${fitted}', not $corner" >&2; exit 1; }
done
mkdir -p "$out" "$work/channel" "$work/link"

# channel
build/bin/miyori channel --out "$work/channel" > /dev/null
gnuplot -e "s21='$work/channel/s21.txt'; out='$out/channel_loss.png'" doc/plots/channel_loss.gp

# eyes
for index in 0 1 2; do
    corner=${corners[index]}
    gnuplot -e "dump='${lane_runs[index]}/lane/eye_dump.txt'; corner='$corner'; out='$out/eye_$corner.png'" doc/plots/eye.gp
done

# The training trace and the margin scan are the logic's own, trained on the
# model with the fit of the typical corner's lane run.
build/bin/miyori-link train --fit "${lane_runs[0]}/fit.txt" --out "$work/link" --trace > "$work/link/train.txt"
trained=$(awk '$1 == "scan_centre_code" { print $3 }' "$work/link/train.txt")
[ -n "$trained" ] && [ "$trained" != nan ] || { echo "run.sh: training on the typical fit did not end in done" >&2; exit 1; }
gnuplot -e "trace='$work/link/training.txt'; out='$out/training.png'" doc/plots/training.gp
gnuplot -e "scan='$work/link/bathtub.txt'; out='$out/bathtub.png'; trained=$trained" doc/plots/bathtub.gp
gnuplot -e "scan='$work/link/eye2d.txt'; out='$out/eye2d.png'" doc/plots/eye2d.gp
echo "plots written to $out from ${lane_runs[*]}"
