#!/usr/bin/env bash
# ============================================================================
# slicer_noise.sh   slicer integration gain, time and node capacitance
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
source "$root/benches/lib/spice.sh"

argument_count 5 $# "usage: slicer_noise.sh HEADER NETLIST COMMON_MODE TEMP_C RUNDIR"
common_mode=$3 temp=$4
require_number slicer_noise.sh "$common_mode"
require_number slicer_noise.sh "$temp"
header=$(readable_file slicer_noise.sh "$1")
netlist=$(readable_file slicer_noise.sh "$2")
require_tool slicer_noise.sh "$bin/miyori"
run=$(run_folder "$5")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

source_ohms=300          # CTLE 2 output resistance per side
input_mv=2               # differential input, run at + and -

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The estimate counts only the kT/C of dp and dn and the pair's channel
# noise, and it reads 0.6 to 0.8 of the transient figure, because the output
# nodes' reset and the latch are left out. It places the transient run's
# input levels and sets its sample spacing, and the transient figure is the
# slicer's noise.
#
# The integration phase is read from two decisions at +-2 mV, so the
# slicer's own offset cancels in the gain. The slicer has a ground source of
# its own, whose charge up to the end of integration is the charge taken
# from the two integrating nodes. Capacitance from those nodes to the
# slicer's vss is missed, because its charge returns through the same
# ground, so the estimate reads high by that share.
deck=$run/noise.sp
cat > "$deck" <<EOF
* slicer integration phase at the lane's common mode
.include $header
.include $netlist

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vsl      vsl   0     0
Vck      cks   0     pulse(0 {vdd} 100p 25p 25p 75p 200p)
Rck      cks   clk   50
Vip      ips   0     $common_mode
Vin      ins   0     $common_mode
Rip      ips   inp   $source_ohms
Rin      ins   inn   $source_ohms
Vb0      b0    0     0
Vb1      b1    0     0
Vb2      b2    0     0
Vb3      b3    0     0
Vb4      b4    0     0
Vb5      b5    0     {vdd}

Iref     vdd   ibias 50u
Xbias    ibias vbn vcm vdd vss                  bias_gen

Xdac     b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss   offset_dac
Xslicer  inp inn trimp trimn clk q qb vdd vsl    slicer
Xload    q vss vdd vss vss clk d vdd vss         dfe_select

Cw_inp   inp   vss   {cwire*wirefactor}
Cw_inn   inn   vss   {cwire*wirefactor}
Cw_clk   clk   vss   {cwire*wirefactor}
Cw_q     q     vss   {cwire*wirefactor}
Cw_qb    qb    vss   {cwire*wirefactor}
Cw_trimp trimp vss   {cwire*wirefactor}
Cw_trimn trimn vss   {cwire*wirefactor}
Cw_d     d     vss   {cwire*wirefactor}
Cw_vbn   vbn   vss   {cwire*wirefactor}
Cw_ibias ibias vss   {cwire*wirefactor}

.control
set wr_singlescale
set wr_vecnames
let vsupply = 0
op
let vsupply = v(vdd)
echo "supply_v = \$&vsupply"
destroy all
alter vip dc = $(awk -v c="$common_mode" -v d="$input_mv" 'BEGIN {printf "%.6f", c + d/2000}')
alter vin dc = $(awk -v c="$common_mode" -v d="$input_mv" 'BEGIN {printf "%.6f", c - d/2000}')
tran 0.1p 200p
wrdata $run/plus.txt v(clk) v(xslicer.dp) v(xslicer.dn) i(vsl)
destroy all
alter vip dc = $(awk -v c="$common_mode" -v d="$input_mv" 'BEGIN {printf "%.6f", c - d/2000}')
alter vin dc = $(awk -v c="$common_mode" -v d="$input_mv" 'BEGIN {printf "%.6f", c + d/2000}')
tran 0.1p 200p
wrdata $run/minus.txt v(clk) v(xslicer.dp) v(xslicer.dn) i(vsl)
quit 0
.endc
.end
EOF

log=$run/noise.log
run_ngspice "$deck" "$log"
for side in plus minus; do
    sed -i '1s/v(clk)/clk/; 1s/v(xslicer\.dp)/dp/; 1s/v(xslicer\.dn)/dn/; 1s/i(vsl)/isl/' "$run/$side.txt"
done
"$bin/miyori" slicer-noise --plus "$run/plus.txt" --minus "$run/minus.txt" \
    --input-mv "$input_mv" --vdd "$(figure supply_v "$log")" --temp-c "$temp"
