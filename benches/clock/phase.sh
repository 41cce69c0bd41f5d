#!/usr/bin/env bash
# ============================================================================
# phase.sh   interpolator phase curve and code-step glitch sweep
# ============================================================================
# usage: phase.sh [--curve-only] [HEADER NETLIST RUNDIR], with none under signoff
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
miyori=$root/build/bin/miyori
source "$root/benches/lib/spice.sh"
curve_only=0
if [ "${1:-}" = --curve-only ]; then
  curve_only=1
  shift
fi
jobs=${PHASE_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || { echo "phase.sh: PHASE_JOBS must be a positive count" >&2; exit 2; }
if [ $# -eq 0 ]; then
  set -- "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" \
    "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
fi
argument_count 3 $# "usage: phase.sh [--curve-only] [HEADER NETLIST RUNDIR]"
header=$(readable_file phase.sh "$1")
netlist=$(readable_file phase.sh "$2")
require_tool phase.sh "$miyori"
rundir=$(run_folder "$3")
started=$(date +%s)

# ----------------------------------------------------------------------------
# Plans, one code step a line
# ----------------------------------------------------------------------------
# Curves: every code stepped up and stepped down, in three decks each way,
# one step a 900 ps segment, so that a clk_word period holds one step at
# most, as with the logic. A step across a quadrant boundary moves its second
# bit 100 ps after the first. Each code is measured from 700 ps into its
# segment, because at ss the mixing node does not reach the rail in a half
# period and the phase settles over three periods after a step.
settle=1000
segment=900
measure=700
# The curve decks step at most 2.5 ps. Against a 1 ps step their edges moved
# by 0.2 ps at most and their periods by 0.2 ps at tt. At 2 ps and 1.9 ps some
# decks stopped with "timestep too small" at a bench clock's corner, so a
# curve deck that stops so reruns at 1 ps, and the bench prints how many did.
# The sweeps, whose figures are edge times after a code step, keep 1 ps.
curve_cap_ps=2.5
# The model and lane benches take the up curve alone, because the two
# directions agree within a fraction of a ps once a code has settled; the
# pi bench prints that difference as pi_up_down_ps.
parts=("up 0 22" "up 22 21" "up 43 21")
[ "$curve_only" -eq 1 ] || parts+=("down 0 22" "down 42 21" "down 21 21")
curves=()
for part in "${parts[@]}"; do
  set -- $part
  curves+=("curve_$1_$2")
  awk -v settle=$settle -v seg=$segment -v way=$1 -v start=$2 -v count=$3 'BEGIN {
    print "start " start
    for (s = 1; s <= count; s++)
      printf "step %d %d\n", settle + (s - 1) * seg, (start + (way == "up" ? s : 64 - s)) % 64
  }' > "$rundir/curve_$1_$2.plan"
done

# Sweeps: 7 to 8 and back, 15 to 16 and back, 47 to 48 and back, each from
# its own start. Bit changes follow one another a period plus 12.5 ps (7 and
# 8) or 6.25 ps (both bits at a boundary) apart, so that each of the 2 or 4
# kinds of change steps through the 200 ps period in 25 ps steps, 8 times.
# The code only swings between two values, so a clk_word period never holds
# more than one step, as with the logic. A bit changes about once a period
# here, four times as often as the logic can change one.
awk -v settle=$settle 'BEGIN {
  print "start 7"
  for (i = 0; i < 16; i++) printf "step %.3f %d\n", settle + i * 212.5, i % 2 ? 7 : 8
}' > "$rundir/sweep_7.plan"
for low in 15 47; do
  awk -v settle=$settle -v low=$low 'BEGIN {
    print "start " low
    for (i = 0; i < 16; i++) printf "step %.3f %d 206.25\n", settle + i * 412.5, i % 2 ? low : low + 1
  }' > "$rundir/sweep_$low.plan"
done

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The sweeps are judged on this bench's own run, not in the curve-only one.
decks=("${curves[@]}")
[ "$curve_only" -eq 1 ] || decks+=(sweep_7 sweep_15 sweep_47)
for deck in "${decks[@]}"; do
  "$miyori" sources "$rundir/$deck.plan" > "$rundir/$deck.sources"
  last=$(awk '$1 == "step" { t = $2 } END { print t }' "$rundir/$deck.plan")
  awk -v deck="$deck" -v plan="$rundir/$deck.plan" -v settle=$settle -v measure=$measure -v last="$last" \
      -v cap="$curve_cap_ps" \
      -v header="$header" -v netlist="$netlist" -v sources="$rundir/$deck.sources" -v template="$here/phase.sp" '
    BEGIN {
      while ((getline line < template) > 0) {
        if (line == "@SOURCES@") {
          while ((getline source < sources) > 0) print source
        } else if (line == "@MEASURES@") {
          stop = last + measure + 500
          if (deck ~ /^curve/)
            printf "tran 1p %dp 0 %sp uic\n", stop, cap
          else
            printf "tran 1p %dp uic\n", stop
          printf "let vhalf = 0.5*@vdd[dc]\n"
          if (deck ~ /^curve/) {
            while ((getline step < plan) > 0) {
              split(step, field, " ")
              if (field[1] != "step") continue
              c = field[3]
              t = field[2] + measure
              printf "meas tran tref%d when v(ck0s)=vhalf rise=1 td=%dp\n", c, t
              printf "meas tran ta%d when v(out0)=vhalf rise=1 td=%dp\n", c, t
              printf "meas tran tb%d when v(out0)=vhalf rise=2 td=%dp\n", c, t
              printf "meas tran sw%d pp v(out0) from=%dp to=%dp\n", c, t, t + 200
              printf "echo \"EDGE %d $&tref%d $&ta%d $&tb%d $&sw%d\"\n", c, c, c, c, c
            }
          }
          printf "meas tran supply avg i(vdd) from=%dp to=%dp\n", settle, stop
          printf "echo \"SUPPLY %s $&supply\"\n", deck
          printf "wrdata wave_%s v(out0) v(clk_word)\n", deck
        } else {
          gsub("@HEADER@", header, line)
          gsub("@NETLIST@", netlist, line)
          print line
        }
      }
    }' > "$rundir/$deck.sp"
done

# run_deck DECK: one deck, and a curve deck that stops on a time step too
# small once more at 1 ps
run_deck() {
  local deck=$1
  if [[ "$deck" == curve_* ]]; then
    run_ngspice_or_finer "$rundir/$deck.sp" "$rundir/$deck.log" "$curve_cap_ps"
  else
    run_ngspice "$rundir/$deck.sp" "$rundir/$deck.log"
  fi
}

# PHASE_JOBS decks at once, the long ones first
status=0
running=0
for deck in "${decks[@]}"; do
  if [ "$running" -eq "$jobs" ]; then
    wait -n || status=1
    running=$((running - 1))
  fi
  run_deck "$deck" &
  running=$((running + 1))
done
while [ "$running" -gt 0 ]; do
  wait -n || status=1
  running=$((running - 1))
done
[ "$status" -eq 0 ] || { echo "phase.sh: a deck failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Curve and figures
# ----------------------------------------------------------------------------
cat "$rundir"/curve_up_*.log | awk '$1 == "EDGE"' > "$rundir/edges_up.txt"
edges=("$rundir/edges_up.txt")
if [ "$curve_only" -eq 1 ]; then
  edges=(--up-only "${edges[@]}")
else
  cat "$rundir"/curve_down_*.log | awk '$1 == "EDGE"' > "$rundir/edges_down.txt"
  edges+=("$rundir/edges_down.txt")
fi
awk -v decks="${#curves[@]}" '$1 == "SUPPLY" && $2 ~ /^curve/ { sum += $3; n++ }
     END { if (n == decks) printf "supply_ua = %.1f\n", -sum / n * 1e6; else exit 1 }' "$rundir"/curve_*.log \
  || { echo "phase.sh: supply measures missing" >&2; exit 1; }
waves=()
for deck in "${decks[@]}"; do waves+=("$rundir/wave_$deck"); done
"$miyori" curve "${edges[@]}" "$rundir/phase.txt" "${waves[@]}"
echo "curve_decks_at_1ps = $(find "$rundir" -maxdepth 1 -name '*.rerun' | wc -l)"
echo "pi_bench_wall_s = $(( $(date +%s) - started ))"
