# Slicer trip-point bench

`trip.sh` measures one slicer and its offset DAC at the corner given by the
header file. It is called as

    bash benches/slicer/trip.sh HEADER NETLIST DVTP DVTN RUNDIR

where NETLIST holds the leaf cells (slicer, offset_dac and dfe_select, which
loads q as in rx_phase) and DVTP and DVTN are the delvtrand values of the two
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

Each trip point is a bisection of a DC input over 12 steps (0.1 mV), with
four clock cycles a step. The aperture is a bisection of the data edge time
over 9 steps within 40 ps of the second clock edge. The script exits
non-zero when ngspice reports an error, when a trip point lies at the end of
the 400 mV search span, or when no aperture lies within 40 ps.

A positive DVTP lowers the threshold of the inp device, so the measured
offset is close to DVTN - DVTP plus the cell's own offset. The trim gain of
the DAC depends on the difference between the trim common mode
(0.714 vdd) and the input common mode, so the lane should pass the CTLE 2
output common mode of the corner in `$TRIP_CM`.

## Offset before and after trim

`offsets.sh` is a command bench that reads `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`. It places 32 slicers with their DACs
side by side, each behind its own 300 ohm source resistors, with delvtrand
values of 7.07 mV sigma from a fixed seed (10 mV sigma a pair). Every
slicer's offset at code 32 is found by a bisection over +-100 mV (8 steps,
0.8 mV). The code is then set as the logic's calibration does, inputs shorted
and six binary steps from the MSB, a bit kept while the slicer reads one. The
remaining trip point at that code is found over +-8 mV (7 steps, 0.13 mV).
`$OFFSET_SEEDS` sets another count of slicers, and the slicers are split
over `$OFFSET_JOBS` decks (4 unless set) that run at the same time.

| figure | meaning |
|---|---|
| offset_mv | largest magnitude of the offsets at code 32 |
| residual_mv | largest magnitude of the trip points after calibration |
| samples | slicers measured |

The per-slicer codes and trip points are left in `slicers.txt` in the run
folder.

## Tests

`test_trip.sh` and `test_offsets.sh` run the two scripts on the behavioural
sample-and-hold in `fixture_cells.sp`, whose offset, step and sampling instant
are known, and on bad input.
