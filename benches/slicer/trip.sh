#!/usr/bin/env bash
# ============================================================================
# trip.sh   slicer trip point, DAC step and aperture delay
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../lib/spice.sh"

argument_count 5 $# "usage: trip.sh HEADER NETLIST DVTP DVTN RUNDIR"
dvtp=$3 dvtn=$4
require_number trip.sh "$dvtp"
require_number trip.sh "$dvtn"
header=$(readable_file trip.sh "$1")
netlist=$(readable_file trip.sh "$2")
run=$(run_folder "$5")

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

common_mode=${TRIP_CM:-0.50}     # CTLE 2 output common mode
codes=${TRIP_CODES:-}            # trip points at these codes alone, when set
source_ohms=300                  # CTLE 2 output resistance per side
span=0.40                        # trip search from -span/2 to +span/2
trip_steps=12                    # 0.1 mV resolution
low_code=16
high_code=48
near_span=0.10                   # codes 16 and 48: 100 mV on one side of code 32's trip
near_steps=10                    # 0.1 mV resolution
edge_step=0.040                  # aperture edge, -20 mV to +20 mV
edge_rise=10e-12
edge_half_ps=10                  # aperture search from tclk - 10 ps to tclk + 10 ps
edge_steps=7                     # 0.16 ps resolution over 20 ps

for code in $codes; do
    [[ "$code" =~ ^[0-9]+$ ]] && (( code <= 63 )) || { echo "trip.sh: bad code '$code' in TRIP_CODES" >&2; exit 2; }
done

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Trip search at one code, between LO and HI (expressions of the control
# script). Each point runs four clock cycles of a DC input and calls it a one
# when q averages above mid-supply over the last two. Against a 1 ps step,
# 2 ps left the offset as it was and moved the DAC step by 0.2 % at tt. Three
# cycles, averaged over the last, moved every offset by about +0.5 mV, so the
# decision still depends on the cycles before it and four are kept.
bisect() {
    local code=$1 name=$2 lo=$3 hi=$4 steps=$5 bit
    for bit in 0 1 2 3 4 5; do
        if (( (code >> bit) & 1 )); then
            echo "alter vb$bit dc = \$&vsupply"
        else
            echo "alter vb$bit dc = 0"
        fi
    done
    cat <<EOF
let lo = $lo
let hi = $hi
let k = 0
while k < $steps
  let mid = (lo + hi)/2
  let vp = vcm + mid/2
  let vn = vcm - mid/2
  alter vipd dc = \$&vp
  alter vind dc = \$&vn
  tran 2p 0.8n
  let qavg = -1
  meas tran qavg avg v(q) from=0.4n to=0.8n
  if qavg < -0.5
    echo "trip_error no average of q"
    quit 1
  end
  if qavg > 0.5*vsupply
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let $name = (lo + hi)/2
echo "trip_code_$code = \$&$name"
if $name < $lo + 1m
  echo "trip_error no trip point within the search span at code $code"
  quit 1
end
if $name > $hi - 1m
  echo "trip_error no trip point within the search span at code $code"
  quit 1
end
EOF
}

# Data edge search. The input steps by edge_step across the second clock
# edge, and the edge time is moved until the decision of that cycle flips.
# A 0.5 ps step gave the aperture of a 0.25 ps step within 0.001 ps at tt.
# A 1 ps step and the 20 ps span gave the eight lane slicers' apertures of
# the 0.5 ps step and 80 ps span within 0.08 ps, half the search's
# resolution, at tt; the apertures are 2 to 3 ps.
aperture() {
    local sign=$1 name=$2 test
    if (( sign > 0 )); then test='qend > 0.5*vsupply'; else test='qend < 0.5*vsupply'; fi
    cat <<EOF
let lo = tclk - ${edge_half_ps}p
let hi = tclk + ${edge_half_ps}p
let k = 0
while k < $edge_steps
  let te = (lo + hi)/2
$(edge "$sign")
  tran 1p 500p
  let qend = -1
  meas tran qend find v(q) at=495p
  if qend < -0.5
    echo "trip_error no decision at the end"
    quit 1
  end
  if $test
    let lo = te
  else
    let hi = te
  end
  destroy all
  let k = k + 1
end
let te = (lo + hi)/2
$(edge "$sign")
tran 1p 500p
let tcross = -1
let vdiff = v(inp) - v(inn) - trip_mid
meas tran tcross when vdiff=0 cross=1
if tcross < 0
  echo "trip_error no input crossing"
  quit 1
end
let $name = tcross - tclk
if abs(te - tclk) > ${edge_half_ps}p - 1p
  echo "trip_error no aperture within $edge_half_ps ps of the clock edge"
  quit 1
end
destroy all
EOF
}

# Both input sources step at te, in opposite directions
edge() {
    local sign=$1
    cat <<EOF
  let va = -($sign)*$edge_step/4
  let vb = ($sign)*$edge_step/4
  alter @vipe[pulse] = [ \$&va \$&vb \$&te $edge_rise $edge_rise 1n 2n ]
  alter @vine[pulse] = [ \$&vb \$&va \$&te $edge_rise $edge_rise 1n 2n ]
EOF
}

# Offset, step and aperture, or the trip points of the listed codes alone
searches() {
    local code
    if [ -n "$codes" ]; then
        for code in $codes; do
            bisect "$code" "trip_at_$code" "-$span/2" "$span/2" "$trip_steps"
            echo "let trip_mv = 1e3*trip_at_$code"
            echo "echo \"trip_code_${code}_mv = \$&trip_mv\""
        done
        return
    fi
    cat <<EOF
$(bisect 32 trip_mid "-$span/2" "$span/2" "$trip_steps")
$(bisect $low_code trip_low "trip_mid - $near_span" "trip_mid" "$near_steps")
$(bisect $high_code trip_high "trip_mid" "trip_mid + $near_span" "$near_steps")

alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = \$&vsupply
let vp = vcm + trip_mid/2
let vn = vcm - trip_mid/2
alter vipd dc = \$&vp
alter vind dc = \$&vn
tran 1p 500p
let tclk = -1
meas tran tclk when v(clk)=\$&vsupply/2 rise=2
if tclk < 0
  echo "trip_error no clock edge"
  quit 1
end
destroy all
$(aperture 1 aperture_rise)
$(aperture -1 aperture_fall)

let offset_mv = 1e3*trip_mid
let dac_step_mv = 1e3*(trip_high - trip_low)/($high_code - $low_code)
let aperture_ps = 1e12*(aperture_rise + aperture_fall)/2
echo "offset_mv = \$&offset_mv"
echo "dac_step_mv = \$&dac_step_mv"
echo "aperture_ps = \$&aperture_ps"
let rise_ps = 1e12*aperture_rise
let fall_ps = 1e12*aperture_fall
echo "aperture_rise_ps = \$&rise_ps"
echo "aperture_fall_ps = \$&fall_ps"
EOF
}

deck=$run/trip.sp
cat > "$deck" <<EOF
* slicer trip point, DAC step and aperture delay
.include $header
.include $netlist

Vdd      vdd   0     {vdd}
Vss      vss   0     0
Vck      cks   0     pulse(0 {vdd} 100p 25p 25p 75p 200p)
Rck      cks   clk   50

Vipd     ips   xip   $common_mode
Vipe     xip   0     pulse(0 0 1n 10p 10p 1n 2n)
Vind     ins   xin   $common_mode
Vine     xin   0     pulse(0 0 1n 10p 10p 1n 2n)
Rip      ips   inp   $source_ohms
Rin      ins   inn   $source_ohms

Vb0      b0    0     0
Vb1      b1    0     0
Vb2      b2    0     0
Vb3      b3    0     0
Vb4      b4    0     0
Vb5      b5    0     0

Iref     vdd   ibias 50u
Xbias    ibias vbn vcm vdd vss                  bias_gen

Xdac     b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss   offset_dac
Xslicer  inp inn trimp trimn clk q qb vdd vss    slicer dvtp=$dvtp dvtn=$dvtn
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
let vsupply = 0
let vcm = $common_mode
op
let vsupply = v(vdd)
destroy all
let lo = 0
let hi = 0
let k = 0
let mid = 0
let vp = 0
let vn = 0
let qavg = 0
let te = 0
let va = 0
let vb = 0
let qend = 0
let tcross = 0
let tclk = 0
let trip_mid = 0
let trip_low = 0
let trip_high = 0
let aperture_rise = 0
let aperture_fall = 0

$(searches)
quit 0
.endc
.end
EOF

log=$run/trip.log
run_ngspice "$deck" "$log"
if grep -q '^trip_error' "$log"; then
    grep '^trip_error' "$log" >&2
    exit 1
fi

names="offset_mv dac_step_mv aperture_ps"
if [ -n "$codes" ]; then
    names=$(for code in $codes; do echo "trip_code_${code}_mv"; done)
fi
for name in $names; do
    value=$(figure "$name" "$log")
    echo "$name = $value"
done
