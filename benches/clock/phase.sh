#!/usr/bin/env bash
# ============================================================================
# phase.sh   interpolator phase curve over all 64 codes
# ============================================================================
# usage: phase.sh [HEADER NETLIST RUNDIR], with none under signoff
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
clocktool=$root/build/bin/clocktool
if [ $# -eq 0 ]; then
  set -- "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" \
    "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
fi
[ $# -eq 3 ] || { echo "usage: phase.sh [HEADER NETLIST RUNDIR]" >&2; exit 2; }
header=$(realpath "$1")
netlist=$(realpath "$2")
mkdir -p "$3"
rundir=$(realpath "$3")
[ -r "$header" ] || { echo "phase.sh: no header $header" >&2; exit 1; }
[ -r "$netlist" ] || { echo "phase.sh: no netlist $netlist" >&2; exit 1; }
[ -x "$clocktool" ] || { echo "phase.sh: no $clocktool, run make build/bin/clocktool" >&2; exit 1; }
printf 'set num_threads=1\nosdi %s\n' "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" \
  > "$rundir/.spiceinit"

# ----------------------------------------------------------------------------
# Decks: one job steps up from 63 through 0 to 31, the other down from 0
# through 63 to 32, one code a segment
# ----------------------------------------------------------------------------
# Each code is held for three clock periods and measured at the end of its
# segment. The weight register takes a new code on the second output edge
# after it, so the two measured edges still carry the old code. The first
# segment of each job only settles.
segment=600
settle=400
pids=()
for job in 0 1; do
  if [ "$job" -eq 0 ]; then codes="63 $(seq -s ' ' 0 31)"; else codes="0 $(seq -s ' ' 63 -1 32)"; fi
  deck=$rundir/phase_$job.sp
  awk -v codes="$codes" -v seg=$segment -v settle=$settle -v job=$job \
      -v header="$header" -v netlist="$netlist" -v template="$here/phase.sp" '
    function gray(c, k) { return int(c / 2^k) % 2 != int(c / 2^(k + 1)) % 2 }
    BEGIN {
      n = split(codes, code, " ")
      while ((getline line < template) > 0) {
        if (line == "@SOURCES@") {
          for (k = 0; k < 6; k++) {
            pwl = "0 {vdd*" gray(code[1], k) "}"
            for (s = 2; s <= n; s++) {
              t = settle + (s - 1) * seg
              pwl = pwl sprintf(" %dp {vdd*%d} %dp {vdd*%d}", t, gray(code[s - 1], k), t + 20, gray(code[s], k))
            }
            printf "Vg%d g%d 0 pwl(%s)\n", k, k, pwl
          }
        } else if (line == "@MEASURES@") {
          stop = settle + n * seg + 300
          printf "tran 1p %dp uic\nlet vhalf = 0.5*@vdd[dc]\n", stop
          for (s = 2; s <= n; s++) {
            c = code[s]
            t = settle + s * seg - 140
            printf "meas tran tref%d when v(ck0s)=vhalf rise=1 td=%dp\n", c, t
            printf "meas tran ta%d when v(out0)=vhalf rise=1 td=%dp\n", c, t
            printf "meas tran tb%d when v(out0)=vhalf rise=2 td=%dp\n", c, t
            printf "meas tran sw%d pp v(out0) from=%dp to=%dp\n", c, t, t + 400
            printf "echo \"EDGE %d $&tref%d $&ta%d $&tb%d $&sw%d\"\n", c, c, c, c, c
          }
          printf "meas tran supply avg i(vdd) from=%dp to=%dp\n", settle + seg, stop - 300
          printf "echo \"SUPPLY %d $&supply\"\n", job
          printf "wrdata wave_%d v(out0) v(clk_word)\n", job
        } else {
          gsub("@HEADER@", header, line)
          gsub("@NETLIST@", netlist, line)
          print line
        }
      }
    }' > "$deck"
  (cd "$rundir" && ngspice -b "$deck" > "phase_$job.log" 2>&1) &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ "$status" -eq 0 ] || { echo "phase.sh: ngspice failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Logs and curve
# ----------------------------------------------------------------------------
for job in 0 1; do
  log=$rundir/phase_$job.log
  if grep -qiE 'error|abort|too small|fatal' "$log"; then
    echo "phase.sh: simulation error in $log" >&2; exit 1
  fi
done
cat "$rundir"/phase_*.log | awk '$1 == "EDGE"' > "$rundir/edges.txt"
awk '$1 == "SUPPLY" { printf "supply_ua_%d = %.1f\n", $2, -$3 * 1e6 }' "$rundir"/phase_*.log
"$clocktool" curve "$rundir/edges.txt" "$rundir/phase.txt" "$rundir/wave_0" "$rundir/wave_1"
