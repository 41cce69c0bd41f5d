#!/usr/bin/env bash
# ============================================================================
# demux.sh   div4 and demux order and launch delay
# ============================================================================
# usage: demux.sh HEADER NETLIST RUNDIR
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
miyori=$root/build/bin/miyori
source "$root/benches/lib/spice.sh"
argument_count 3 $# "usage: demux.sh HEADER NETLIST RUNDIR"
header=$(readable_file demux.sh "$1")
netlist=$(readable_file demux.sh "$2")
require_tool demux.sh "$miyori"
rundir=$(run_folder "$3")

# PRBS-7 (x^7 + x^6 + 1), bit 4n + k on d[k] in cycle n
cycles=48
awk -v cycles=$cycles 'BEGIN {
  state = 127
  for (m = 0; m < 4 * cycles; m++) {
    bit = (int(state / 64) + int(state / 32)) % 2
    state = (state * 2 + bit) % 128
    print bit
  }
}' > "$rundir/bits.txt"

awk -v cycles=$cycles -v header="$header" -v netlist="$netlist" \
    -v demux="$root/spice/demux.sp" -v bits="$rundir/bits.txt" -v template="$here/demux.sp" '
  BEGIN {
    m = 0
    while ((getline b < bits) > 0) bit[m++] = b
    while ((getline line < template) > 0) {
      if (line == "@SOURCES@") {
        for (k = 0; k < 4; k++) {
          pwl = sprintf("0 {vdd*%d}", bit[k])
          for (n = 1; n < cycles; n++) {
            t = 100 + 200 * n + 50 * k + 45
            pwl = pwl sprintf(" %dp {vdd*%d} %dp {vdd*%d}", t - 12, bit[4 * (n - 1) + k], t + 13, bit[4 * n + k])
          }
          printf "Vd%d  d%ds 0 pwl(%s)\n", k, k, pwl
        }
      } else {
        gsub("@HEADER@", header, line)
        gsub("@NETLIST@", netlist, line)
        gsub("@DEMUX@", demux, line)
        gsub("@STOP@", (100 + 200 * cycles) "p", line)
        print line
      }
    }
  }' > "$rundir/demux.sp"

(cd "$rundir" && ngspice -b demux.sp > demux.log 2>&1) || { echo "demux.sh: ngspice failed" >&2; exit 1; }
if grep -qiE 'error|abort|too small|fatal' "$rundir/demux.log"; then
  echo "demux.sh: simulation error in $rundir/demux.log" >&2; exit 1
fi
"$miyori" demux "$rundir/wave.txt" "$rundir/bits.txt"
