#!/usr/bin/env bash
# ============================================================================
# run.sh   regenerate the committed plots
# ============================================================================
set -euo pipefail

# The eye comes from the lane run at the typical corner, by default the one of
# the last whole sign-off run.
lane_run=${1:-build/signoff/miyori/spec/lane/tt}

command -v gnuplot > /dev/null || { echo "run.sh: gnuplot is missing (Debian gnuplot-nox)" >&2; exit 1; }

mkdir -p build/plots
build/bin/miyori channel --out build/plots/channel > /dev/null
gnuplot -e "s21='build/plots/channel/s21.txt'; out='doc/plots/channel_loss.png'" doc/plots/channel_loss.gp

dump=$lane_run/lane/eye_dump.txt
[ -r "$dump" ] || { echo "run.sh: no eye dump at $dump, run the lane first" >&2; exit 1; }
gnuplot -e "dump='$dump'; out='doc/plots/eye.png'" doc/plots/eye.gp
echo "plots written from $lane_run"
