# Model and lane benches

## 1. Design

`benches/lane.sh` is one script behind two sign-off benches. `lane.sh model`
simulates every block of the lane at the corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, writes the fit of the link model to `$SIGNOFF_DIR/fit.txt`
and trains the logic on the model with `miyori-link train`. `lane.sh lane`
does the same and then runs the whole transistor lane on the trained codes
and compares model and transistors. Nothing is kept between the two.

The block runs are listed in the table below. They run in parallel on
`LANE_JOBS` cores, eight nice levels below the bench and level with the
block benches, so that the lane's own transient, which runs alone after
them, keeps its core and the model benches share the rest evenly. By
default that is every core of the machine, counted without the OpenMP
variables that sign-off sets to one for each bench. The superposition's
PRBS run belongs to the model bench alone.

| run | deck | gives |
|---|---|---|
| operating point | transmitter, channel, termination, bias, both CTLE stages | initial conditions of the lane, slicer common mode |
| pulse | whole lane deck at gain code 3, one bit after a 12-bit lead-in, phases on codes 0, 16, 32, 48 | pulse response at the slicer input, ph0 to ph3 edges |
| gain pulses, eight runs | `benches/frontend/pulse.sp` at gain codes 0 to 7, one bit after a 20-bit lead-in | each code's change of the pulse from code 3 |
| phase curve | `benches/clock/phase.sh --curve-only`, codes stepped up only at a 2.5 ps maximum step, no glitch sweeps | interpolator delay of each code |
| trip, eight runs | `benches/slicer/trip.sh` with each lane slicer's own mismatch at the lane's common mode | offset, DAC step, aperture delay |
| superposition | front end alone, 127 PRBS-7 bits at full swing, no jitter, against the gain pulse of code 3 | error of the superposed pulse against the PRBS run |
| noise | `.noise` of the front end, 10 MHz to 500 GHz | front-end noise at the slicer input |
| slicer noise | `slicer_noise.sh`, two decisions at +-2 mV, then `slicer_noise_transient.sh` with up0's mismatch | integration gain, time and node capacitance; input-referred noise from the spread of 300 decisions |
| clock jitter | `benches/clock/clock_jitter.sh`, two receivers and one interpolator at code 8, with and without seeded device noise | random jitter of the slicer clock's rising edge over 60 edges |

The whole-lane pulse costs about 100 CPU s a polarity, so it is taken at
code 3 alone, the fit's reference code. The pulse of code K is the lane's
pulse plus the difference of the front end's pulses at codes K and 3, each
read from its own launch with its mean over the ten UI before the launch
removed (`miyori fit --gain-waves`). The eight front-end runs share one
transmitter and one time base, or the fit fails. The fit holds all eight
pulses (`gain_reference` and `pulse_code K` lines), and prints h0 and h1 of
each code as gain_codeK_h0_mv and gain_codeK_h1_mv, h0 at the largest
sample of the code's pulse and h1 one UI later. The model starts at the
reference code and follows the code that the logic drives.

The phase curve is shifted by the mean difference between the lane's ph0 to
ph3 edges and the curve at codes 0, 16, 32 and 48, because the phase bench
loads its interpolator differently. The front-end noise density is weighted by
the slicer's integration window, |sinc(pi f T)|^2 with T the integration
time. The slicer's own noise is an estimate from its integration phase:
kT/C on each integrating node and the pair's channel noise integrated on the
same nodes, both referred to the input through the integration gain
(`miyori slicer-noise`).

The second measurement of the slicer's noise injects seeded noise into its
devices in transient. A current source from drain to source of each core
device (input pair, trim pair, tail, latch nmos and pmos) carries a PWL of
Gaussian samples from `miyori gauss`, of variance 2kT gamma gm / dt at a
spacing dt of a fifth of the integration time, 0.5 ps at most. gm is each
device's own, taken from a noiseless run at the trip point at the same
instants of the cycle, and gamma is 1, the value that the estimate uses, so
that the two methods differ in the integration and not in the device
noise. The four precharge devices sit in triode at zero drain-source
voltage, where the channel noise is 4kT gds, and carry that instead, which
gives the reset noise. A window starts 15 ps before the clock's 50 %
crossing and ends 2 ps after the latch outputs split by vdd/2, and the
sources are zero outside it. The offset DAC and bias are replaced by their
code-32 operating point and the slicer's outputs carry wire load alone.
The slicer makes 75 counted decisions at each of four DC inputs, +-1.5
and +-2.5 times the estimate about the noiseless trip point, and `miyori
probit` fits a normal CDF to the fraction of ones. The levels carry the
most information on sigma where they sit 1 to 2 sigma from the trip point.
The estimate reads 0.6 to 0.8 of the transient figure, so the levels sit
near there, and with 300 decisions the standard error of sigma is about
8 %, printed as slicer_noise_transient_error_pct.

The transient figure is the slicer's. The fit takes it at its upper standard
error, the figure plus one standard error, and the estimate only places the
transient run's input levels.

The receiver's own clock jitter is measured in the same way. Two receivers
take ck0 and ck90 behind 50 ohm, with 25 ps ramps, and drive one
interpolator at code 8, the middle of a quadrant, where both clocks carry
equal weight and the mixing node's edge is slowest. The output carries the
pi bench's load. Each device that conducts while the edge forms carries a
B source of Gaussian samples from `miyori gauss`, of variance 2kT g / dt at
a spacing dt of 2 ps, which gives a one-sided band of 250 GHz. g is the
larger of gamma gm and gds of the device at each sample, from a noiseless
run of the same deck, with gamma 1, and each of the mixing node's two
resistors carries 4kT/R. These are the receivers' four devices each, the
two selected pass gates, the enabled half of each of the 16 mixer cells and
the three output inverters. The disabled cell halves, the unselected pass
gates and the select and enable inverters hold static levels and carry
none, nor do the bench's 50 ohm sources. A B source's pwl of time finds its
segment by bisection and breaks no time step, so the time step is capped at
1 ps, two steps a sample. `miyori jitter` pairs the output's rising edges
at vdd/2, where the slicers sample, with those of the noiseless run, leaves
out the first six while the mixing node settles, and prints the rms of 60
differences with its standard error, rms / sqrt(2 * 59), or 9.2 %. The figure
goes to the fit as `--clock-jitter-ps`.

## 2. Training and the lane

The model bench fails when training ends without done, when a threshold code
is 0 or 63, or when a figure is missing. `gain_code.sh` reads the gain code
that training chose from the train log. A code outside 0 to 7 fails. A log
without a gain code leaves code 3 on a fit without gain codes. On a fit with
gain codes the lane bench then fails, and the model bench reports the fit's
reference code, at which the model stayed. The lane bench drives the
trained gain code's tap select, the enables and selects that the logic
reports for each interpolator (checked against the decode of its code) and
the eight DAC codes as static levels, and simulates
228 bits (12 lead-in and 216 PRBS-7) with KLU. `LANE_STEP_PS` sets the
maximum time step (1 or 2 ps).

The transistor eye applies the trained h1 (h1 code times the lane's mean DAC
step). The scan comparison turns the model scan's wall codes into sampling
instants through the fit's phase curve and each phase's mean aperture, and
compares them with the phases at which the transistor eye closes.

## 3. Figures

The figures of the model bench are listed in the table below. The lane bench
prints the same block figures, the model's figures with a `model_` prefix,
and the transistor figures of the second table.

| figure | meaning |
|---|---|
| slicer_cm_v | slicer input common mode |
| slicer_NAME_offset_mv, _step_mv, _aperture_ps | trip run of each lane slicer |
| h0_mv, h1_mv, h1_abs_mv, h2_mv, hm1_mv | cursors of the lane's pulse response at gain code 3 |
| gain_codeK_h0_mv, gain_codeK_h1_mv | cursors of the fit's pulse at gain code K |
| gain_code, trained_h0_mv, trained_h1_mv | gain code that training chose and the cursors of its pulse |
| pi_* | phase curve figures of `phase.sh` |
| clock_path_shift_ps, clock_path_shift_spread_ps | lane edges against the phase curve, mean and spread over the four phases |
| superposition_error_mv, superposition_error_pct, superposition_rms_mv | largest and rms difference of the PRBS run from the superposed pulse, share of h0 |
| ctle2_vds_min_v, ctle2_vdsat_v, ctle2_triode_pct | CTLE 2 pair's least drain-source voltage over the full-swing run, its saturation voltage and the share of the run below it |
| ctle1_tail_headroom_mv, ctle1_pair_headroom_mv, ctle2_tail_headroom_mv, ctle2_pair_headroom_mv | each CTLE tail's and pair's least Vds less vdsat over the full-swing run, where the front-end run prints them |
| front_end_noise_mv_rms | front-end noise through the slicer's window |
| slicer_noise_mv_rms | estimate of the slicer's own input-referred noise, which places the transient run's levels |
| slicer_noise_transient_mv_rms, _error_mv, _error_pct | slicer noise fitted from the decisions with injected device noise, and its standard error in mV and as a share of the figure |
| slicer_noise_transient_trip_mv, _noiseless_trip_mv | fitted and noiseless trip point of up0 |
| slicer_noise_transient_decisions, _spacing_ps, _window_ps, _decided_ps, _gamma, _cpu_s | decisions counted, sample spacing, noise window, latch split after the clock edge, channel noise factor, CPU time of the run |
| slicer_noise_fit_mv_rms | slicer noise that the fit takes, the transient figure plus its standard error |
| clock_jitter_ps_rms, _stderr_ps, _edges | random jitter of the slicer clock, its standard error and the edges counted |
| clock_jitter_mean_ps, _max_ps, _lag1 | mean and largest edge difference and the lag-1 correlation of the differences |
| clock_jitter_code, _skipped_edges, _sources, _spacing_ps, _gamma, _cpu_s | interpolator code, settling edges left out, noise sources, sample spacing, channel noise factor, CPU time of the run |
| clock_to_bit_ps | ck0's source crossing against the bit grid |
| done, fail, train_us, opening_ui, eye_height_mv, eye_width_ui, scan_*, pi_code0..3, dac_up0..3, dac_dn0..3 and the rest | `miyori-link train` |
| clamped_codes | threshold codes at 0 or 63 |
| reach_max_mv, reach_spare_mv | largest offset + \|h1\| + H/2 of the eight slicers, least of 31 steps less that reach, h1 and H at the trained gain code |
| reach_lane_max_mv, reach_seeds_max_mv, reach_seeds | lane bench: the reach of the eight lane slicers and of the slicer bench's seeded slicers apart, and the count of seeds; reach_max_mv and reach_spare_mv then cover both, the seeds at the lane's smallest step |
| seed_offset_mv, seed_samples | lane bench: largest offset before trim of the slicer bench's seeds at the lane's corner (`offsets.sh` with OFFSET_STAGE=before), and their count |
| dac_step_min_mv, dac_step_max_mv | smallest and largest DAC step of the eight slicers at the lane's common mode |

The transistor figures of the lane bench are listed below.

| figure | meaning |
|---|---|
| prbs_errors, prbs_bits, prbs_settle_bits | PRBS check of the received words |
| eye_height_mv, eye_width_ui, eye_delay_s | slicer-input eye with the trained h1 |
| data_launch_min_ps, data_launch_max_ps | data[15:0] changes after the falling edge of clk_word |
| energy_pj_per_bit, supply_current_ma | whole word periods, reference included |
| front_, clock_, dfe_, word_energy_pj_per_bit and _supply_current_ma | the same split by supply: front end with the reference, clock receivers and interpolators, the four phases, divider and demux |
| lane_cpu_s, lane_cpu_s_per_bit, lane_step_ps | cost of the transistor run |
| height_error_pct, width_error_pct | model eye on the same bits against the transistor eye |
| scan_error_pct | worst of scan_centre_error_pct, scan_left_error_pct and scan_right_error_pct |
| phase_offset_ps, phase_offset_max_ps | trained codes' sampling instants less the transistor eye's centre, mean and largest of four phases |
| reach_max_mv, reach_spare_mv | as above, on the transistor eye |

## 4. Step cap

`stepcap.sh RUNDIR STEP_PS` reruns a finished lane deck at another maximum
step in `RUNDIR/lane_stepSTEP` and compares the bits after lock, the eye, the
edges of ph0 to ph3 and clk_word with clk_word's periods, the data launch and
the energy.

## 5. Seeded trainings

The model's noise and jitter are drawn from a seed, so the codes that
training ends on, and with them the opening at 1e-12, move from seed to
seed. `model_seeds.sh FIT RUNDIR [SEEDS]` trains the fit of one model bench
run with seeds 1 to SEEDS (8 unless given), and prints each seed's opening
with their mean, sample standard deviation and extremes (`make model-seeds
CORNER=ss` on the last model bench at ss). Every training must end in done.
The bench itself trains with seed 1.

## 6. Crossed corners

`make crossings` (`crossings.sh`) runs the model bench at the four crossings
of the specification's ranges that the locked corners leave out, each into
`build/crossings/NAME`. The header is sign-off's for the locked corner with
one setting changed, as listed below, and the netlist holds the cells of the
model bench. The sign-off variables that `lane.sh` reads are set to match.

| crossing | corner | changed |
|---|---|---|
| ss_cold | ss | 0 C |
| ff_hot_low | ff | 0.665 V and 100 C |
| ss_rc_low | ss | rscale and cscale 0.85 |
| ff_rc_high | ff | rscale and cscale 1.15 |

After the bench, `benches/slicer/offsets.sh` with OFFSET_STAGE=before gives
the slicer bench's 32 seeded offsets at the crossing, and `miyori reach
--offsets` gives the threshold reach of the lane's and the seeds' slicers on
the model eye, with h1 at the trained gain code. Each crossing writes
`summary.log` (h0 and h1 at the trained code, the gain code, training's
outcome, the model eye height, the opening at 1e-12, the reach and its
spare, the DAC step range of the eight lane slicers and the slicer's noise),
and the script writes `build/crossings/crossings.rst`, a table for the
datasheet.

`CROSSINGS` picks crossings (`make crossings CROSSINGS="ss_cold ss_rc_low"`).
`CROSSING_JOBS` sets the cores in all, every core by default. The crossings
run side by side while each gets at least one core, and each bench's block
runs take an equal share. `CROSSING_LANE=NAME` runs the lane bench, with the
whole transistor lane, at that crossing instead of the model bench, and
`CROSSING_OUT` moves the output folder.
