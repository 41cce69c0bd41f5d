# Slicer trip-point bench

`trip.sh` measures one slicer and its offset DAC at the corner given by the
header file. It is called as

    bash benches/slicer/trip.sh HEADER NETLIST DVTP DVTN RUNDIR

where NETLIST holds the leaf cells (bias_gen, slicer, offset_dac and
dfe_select, which loads q as in rx_phase) and DVTP and DVTN are the delvtrand values of the two
main input devices in volts. The input is driven through 300 ohm per side at a
common mode of 0.50 V, or at `$TRIP_CM` when it is set, and the clock is a
5 GHz bench clock with 25 ps edges behind 50 ohm. The deck, its log and the
run files stay in RUNDIR.

The figures below are printed as `name = value`.

| figure | meaning |
|---|---|
| offset_mv | differential input at which q turns from 0 to 1 with the DAC at code 32 |
| dac_step_mv | trip-point change per code, from codes 16 and 48 |
| aperture_ps | delay from the clock's 50 % point to the crossing of the slicer's own trip point that it resolves, mean of a rising and a falling data edge |

Each trip point is a bisection of a DC input with four clock cycles a step:
code 32 over 12 steps of a 400 mV span, codes 16 and 48 over 10 steps of the
100 mV below or above code 32's trip point, each to 0.1 mV. The aperture is
a bisection of the data edge time over 7 steps within 10 ps of the second
clock edge, at a 1 ps maximum step. The script exits non-zero when ngspice
reports an error, when a trip point lies at the end of its search span, or
when no aperture lies within 10 ps.

A positive DVTP lowers the threshold of the inp device, so the measured
offset is close to DVTN - DVTP plus the cell's own offset. The DAC takes its
tail bias vbn from a bias_gen fed with 50 uA, as in the lane. Its trim common
mode follows the CTLE 2 output, so `$TRIP_CM` should be the CTLE 2 output
common mode of the corner, which the lane and phases benches pass.

## Offset before and after trim

`offsets.sh` is a command bench that reads `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`. An operating point of the front end
(bias, termination and both CTLE stages of rx_lane) gives the slicer input
common mode of the corner, printed as `common_mode_v`. The bench places 32
slicers with their DACs side by side at that common mode, each behind its
own 300 ohm source resistors, with delvtrand values of 7.07 mV sigma from a
fixed seed (10 mV sigma a pair). Every
slicer's offset at code 32 is found by a bisection over +-100 mV (8 steps,
0.8 mV). The code is then set as the logic's calibration does, inputs shorted
and six binary steps from the MSB, a bit kept while the slicer reads one. The
remaining trip point at that code is found over +-8 mV (7 steps, 0.13 mV).
`$OFFSET_SEEDS` sets another count of slicers, and the slicers are split
over `$OFFSET_JOBS` decks (4 unless set) that run at the same time. With
`OFFSET_STAGE=before` the bench stops after the offsets at code 32 and
prints offset_mv and samples alone, with lines `slicer N before_mv B` in
`slicers.txt`. The lane bench runs it so for the threshold reach.

| figure | meaning |
|---|---|
| common_mode_v | slicer input common mode from the front end's operating point |
| offset_mv | largest magnitude of the offsets at code 32 |
| residual_mv | largest magnitude of the trip points after calibration |
| samples | slicers measured |

The per-slicer codes and trip points are left in `slicers.txt` in the run
folder.

## Tests

`test_trip.sh` and `test_offsets.sh` run the two scripts on the behavioural
sample-and-hold in `fixture_cells.sp`, whose offset, step and sampling instant
are known, and on bad input.

## Kickback at the slicer input

`kickback.sh` is a command bench that reads `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, or takes them as arguments:

    bash benches/slicer/kickback.sh HEADER NETLIST RUNDIR

The deck takes the front end (bias, termination and both CTLE stages) and
the four rx_phase instances from the instance lines of rx_lane, so the slicers
see the lane's load on slp/sln and each select takes the previous phase's
decision. NETLIST holds rx_term, bias_gen, ctle_stage, slicer, offset_dac and
dfe_select. The slicers carry the lane's mismatch (`miyori gauss` with seed 7
and 7.07 mV sigma, slicers in the order up0 dn0 up1 dn1 and so on), every DAC
is at code 32, force_up and force_dn are low, and each d[k] carries 0.5 fF for
its demux flip-flop. The pads are driven from a DC source through 50 ohm a
leg, at the common mode that the pads take when left open. An operating point
with a 40 mV probe gives the gain from the source to slp/sln. Four bench
clocks at 5 GHz, 50 ps apart with 25 ps edges behind 50 ohm, drive the
phases' clk directly. The first ramp starts at 100 ps.

The source is set for two input levels at slp/sln, each with both signs, in
four runs. At the small level of 2 mV, six of the eight slicers decide one in
the positive run and five in the negative one with the lane's mismatch, so
both regeneration directions occur in each run, and every threshold lies at
least 1 mV from the input. The large level of 40 mV lies
near h0, where the lane's data sit. There every slicer resolves hard and all
eight decide with the input's sign. Because the source is set from the
probe's gain, the front end's compression leaves the large level at about
39 mV. The two runs of a level run at once, one ngspice each.

Every deviation is taken from the value 10 ps before the first clock ramp,
with every slicer still in precharge. The first two clock periods are left
out, and the next four (500 to 1300 ps) are measured. The next sample of a
phase is the rising 50 % point of the following phase's clock at its clk
node plus the aperture delay, which a trip run of a slicer without mismatch
at the corner's common mode gives. `miyori kickback` reads the four wave
files and prints the figures below as `name = value`. LEVEL stands for small
and large, and SIGN for plus and minus.

| figure | meaning |
|---|---|
| common_mode_v | slicer input common mode from the front end's operating point |
| front_end_gain | DC gain from the source differential to slp - sln |
| aperture_ps | aperture delay of the trip run |
| LEVEL_SIGN_input_mv | slp - sln at the reference instant |
| LEVEL_SIGN_kick_mv | deviation of slp - sln with the largest magnitude, signed |
| LEVEL_SIGN_next_sample_mv | the same at the 16 next-sample instants |
| LEVEL_SIGN_cm_mv | deviation of the common mode with the largest magnitude, signed |
| LEVEL_SIGN_slicer_ones | slicers whose q is high at the end |
| LEVEL_kickback_mv | larger magnitude of the level's two kick figures |
| LEVEL_kickback_next_sample_mv | larger magnitude of the level's two next-sample figures |
| LEVEL_kickback_cm_mv | larger magnitude of the level's two common-mode figures |
| kickback_mv | largest magnitude of the four kick figures |
| kickback_next_sample_mv | largest magnitude of the four next-sample figures |
| kickback_cm_mv | largest magnitude of the four common-mode figures |

The project row slicer_kickback holds kickback_mv to at most 5 mV, the
target of architecture, section 2. The script exits non-zero when ngspice
fails, when a figure is missing, when the gain is below 0.01, when the waves
lack a column or a number or do not span the window, or when a run does not
show exactly 16 next-sample instants. It also fails when a slicer output is
unresolved at the end, when all eight slicers decide alike at the small
level, when a slicer decides against the input's sign at the large level,
and when a plus run's input is not positive or a minus run's not negative.

The figures at each corner are given in the datasheet, section 8.

The large level sets kickback_mv and kickback_next_sample_mv at every
corner. The kick is mostly common mode, which the slicers reject. At the
small level it follows each clock edge and, at tt, has decayed within about
20 ps. At the large level the largest differential deviation is a dip that
starts at a phase's own clock crossing and peaks at its sampling instant, so
the next-sample figure is close to the kick. At tt the part of that dip that
changes sign with the input is about 3 % of the input at both levels, against
the input, and acts as a small loss of gain at the instant of decision rather
than as an offset.

`test_kickback.sh` runs the bench on `fixture_kickback.sp`, whose front end
is linear with a gain of 0.125 from the source and whose second CTLE stage
adds a kick of known size, shape and time to slp/sln, with sizes that follow
the input sign and are halved at the large level. The kick includes a spike
in the second period, which the bench must leave out, and a slope across a
next-sample instant. The fixture's clock load makes a falling 50 % point
differ from a rising one by 1.25 ps. A second fixture swaps the sizes
between the signs and doubles them at the large level, so the worst comes
from the other sign and level. A third scales the large level's kick until
five of the eight slicers turn against the input, which must fail, as must a
missing netlist or argument, a garbled netlist and a front end without gain.
The measurement itself has known-answer tests in the link tools' suite
(`make -C model test`).
