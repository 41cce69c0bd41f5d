#!/usr/bin/env bash
# ============================================================================
# header.sh   corner header for the sizing sweeps
# ============================================================================
# The values are the corners of the sign-off limits. Benches run by signoff
# take its own header instead.
set -euo pipefail

corner=${1:?usage: header.sh tt|ss|ff}
root=$(cd "$(dirname "$0")/../.." && pwd)
case $corner in
    tt) model=TT vdd=0.70  temp=25  scale=1.00 ;;
    ss) model=SS vdd=0.665 temp=100 scale=1.15 ;;
    ff) model=FF vdd=0.735 temp=0   scale=0.85 ;;
    *)  echo "header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

cat <<HEADER
* $corner
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$model.pm
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
.param cwire=1.5e-16
.include "$root/spice/wires_single.sp"
HEADER
