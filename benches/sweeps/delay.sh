#!/usr/bin/env bash
# ============================================================================
# delay.sh   inverter delay tables from delay.sp
# ============================================================================
# usage: delay.sh RUNDIR TT_HEADER SS_HEADER [TABLEDIR]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
rundir=$1
tt_header=$2
ss_header=$3
tabledir=${4:-$rundir}
mkdir -p "$rundir" "$tabledir"
rundir=$(cd "$rundir" && pwd)

# one ngspice per corner
pids=()
for corner in tt ss; do
  header=${corner}_header
  mkdir -p "$rundir/$corner"
  cp "${!header}" "$rundir/$corner/header.spice"
  printf 'set num_threads=1\nosdi %s\n' "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" \
    > "$rundir/$corner/.spiceinit"
  (cd "$rundir/$corner" && ngspice -b "$here/delay.sp" > log 2>&1) &
  pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid"; done

# every point must have measured
for corner in tt ss; do
  log=$rundir/$corner/log
  if grep -qiE 'error|abort|fatal' "$log"; then
    echo "delay.sh: simulation error in $log" >&2; exit 1
  fi
  rows=$(awk '$1 == "ROW" && NF == 8' "$log" | wc -l)
  cins=$(awk '$1 == "CIN" && NF == 3' "$log" | wc -l)
  if [ "$rows" -ne 48 ] || [ "$cins" -ne 2 ]; then
    echo "delay.sh: $corner gave $rows of 48 points and $cins of 2 input charges" >&2; exit 1
  fi
done

# tables
for flavour in lvt rvt; do
  out=$tabledir/delay_$flavour.txt
  {
    echo "# ============================================================================"
    echo "# delay_$flavour.txt   inverter delay, nmos_$flavour and pmos_$flavour"
    echo "# ============================================================================"
    echo "# Made by benches/sweeps/delay.sp through delay.sh, schematic, equal n and p"
    echo "# fins, l = 20n, cwire on each net. Each stage of the chain drives fanout times"
    echo "# its own size. Delays at vdd/2 and slews from 20 to 80 % are in ps, and cin"
    echo "# is the gate charge over vdd of one one-fin inverter."
    echo "#"
    for corner in tt ss; do
      awk -v f=$flavour -v c=$corner '$1 == "CIN" && $2 == f {
        printf "# cin %s  %.3f fF\n", c, $3 * 1e15 }' "$rundir/$corner/log"
    done
    echo "#"
    printf "# %-6s %5s %7s %7s %7s %7s %7s %7s\n" corner nfin fanout tphl tplh tavg tfall trise
    for corner in tt ss; do
      awk -v f=$flavour -v c=$corner '$1 == "ROW" && $2 == f {
        printf "  %-6s %5d %7d %7.2f %7.2f %7.2f %7.2f %7.2f\n", c, $3, $4,
          $5 * 1e12, $6 * 1e12, ($5 + $6) * 0.5e12, $7 * 1e12, $8 * 1e12 }' "$rundir/$corner/log"
    done
  } > "$out"
done
echo "delay tables written to $tabledir"
