#!/usr/bin/env bash
# ============================================================================
# run.sh   regenerate the committed plots
# ============================================================================
set -euo pipefail

# The eye comes from the lane run at the typical corner, by default the one of
# the last whole sign-off run.
lane_run=${1:-build/signoff/miyori/spec/lane/tt}

command -v gnuplot > /dev/null || { echo "run.sh: gnuplot is missing (Debian gnuplot-nox)" >&2; exit 1; }

mkdir -p build/plots/channel
build/bin/miyori channel --out build/plots/channel > /dev/null
gnuplot -e "s21='build/plots/channel/s21.txt'; out='doc/plots/channel_loss.png'" doc/plots/channel_loss.gp

dump=$lane_run/lane/eye_dump.txt
[ -r "$dump" ] || { echo "run.sh: no eye dump at $dump, run the lane first" >&2; exit 1; }
gnuplot -e "dump='$dump'; out='doc/plots/eye.png'" doc/plots/eye.gp

# The margin scan is the logic's own, trained on the model with the typical
# corner's fit.
mkdir -p build/plots/link
build/bin/miyori-link train --fit tests/cases/link/fit_tt.fit --out build/plots/link > build/plots/link/train.txt
trained=$(awk '$1 == "scan_centre_code" { print $3 }' build/plots/link/train.txt)
[ -n "$trained" ] && [ "$trained" != nan ] || { echo "run.sh: training on the typical fit did not end in done" >&2; exit 1; }
gnuplot -e "scan='build/plots/link/bathtub.txt'; out='doc/plots/bathtub.png'; trained=$trained" doc/plots/bathtub.gp
gnuplot -e "scan='build/plots/link/eye2d.txt'; out='doc/plots/eye2d.png'" doc/plots/eye2d.gp
echo "plots written from $lane_run and tests/cases/link/fit_tt.fit"
