# miyori link tools

## 1. Design

`miyori` is one C++17 program with a subcommand for each link tool: the project channel, the bench transmitter, the measurements that the lane, pi, demux and four-phase benches take from ngspice waveforms, and the bit-by-bit link model. `make -C model` builds `build/bin/miyori` and the library `build/model/libmiyori.a`, whose headers stay in `model/src`. `miyori-link`, which wraps the Verilated rx_logic, links against that library through `model/src/link.hpp`. `make -C model test` runs the unit tests and the ngspice tests of the channel ladder and the transmitter. Every subcommand exits with a non-zero status and a one-line message on a missing, wrong or garbled argument or file.

The subcommands of the channel, transmitter, link measurements and link model are listed in the table below.

| subcommand | purpose | figures printed |
|---|---|---|
| `channel --out DIR` | writes `DIR/s21.txt` and `DIR/channel.sp` | `loss_db_10ghz`, `delay_ps`, ladder and fit figures |
| `tx --bits N --leadin M --seed S --out FILE.sp [--pattern prbs7\|pulse\|clock] [--start T] [--no-jitter]` | writes `.subckt tx_source outp outn` and `FILE.bits` | `bits`, `first_bit_s` |
| `words --wave FILE --vdd V [--from T] [--out FILE]` | received bits, data0 to data15 at each rising clk_word crossing | none, 16 bits a line |
| `compare --sent FILE.bits --received FILE [--count 127] [--window 24]` | PRBS check of the received stream | `prbs_settle_bits`, `prbs_bits`, `prbs_errors` |
| `eye --wave FILE --bits FILE.bits --h1 MV [--column P,N] [--from T] [--dump FILE]` | eye at the slicer inputs | `eye_height_mv`, `eye_width_ui`, `eye_centre_s`, `eye_delay_s`, `latency_bits`, `eye_bits` |
| `pulse --wave FILE --column NAME --t0 T [--ui T]` | cursors of a pulse response | `baseline_mv`, `h0_mv`, `h1_mv`, `h2_mv`, `hm1_mv`, `peak_s` |
| `energy --wave FILE --column NAME --vdd V --from T --to T2 [--bitrate 2e10] [--iref 50e-6] [--current supply\|source]` | energy per bit | `supply_current_ma`, `energy_pj_per_bit` |
| `gauss --seed S --sigma V --count N` | fixed-seed Gaussian values, one a line | none |
| `gray --code C` or `gray --check` | 6-bit cyclic Gray code g5 to g0, or its one-bit-a-step check | `gray_steps`, `gray_errors` |
| `modeleye --fit FIT --bits FILE.bits [--from T]` | model eye on the bits and edges that `tx` sent | `eye_height_mv`, `eye_width_ui`, `eye_delay_s`, `eye_bits` |

The subcommands of the lane bench (`benches/lane.sh` and its scripts) are listed in the table below.

| subcommand | purpose | figures printed |
|---|---|---|
| `pins --code C` | levels of en0 to en15, qi and qq of an interpolator code | none, one line |
| `difference --plus FILE --minus FILE --column NAME --out FILE` | half the difference of two runs of opposite polarity | none, writes `time NAME` |
| `shift --phase PHASE_TXT --wave FILE --codes C0,C1,C2,C3 --vdd V --clock-edge-s T --from T` | lane edges of ph0 to ph3 against the phase curve | `lane_ph0_delay_ps` to `lane_ph3_delay_ps`, `clock_path_shift_ps`, `clock_path_shift_spread_ps` |
| `fit --corner NAME --pulse-wave FILE --column NAME --pulse-launch-s T --baseline-mv MV --phase PHASE_TXT --shift-ps PS --trips FILE --clock-to-bit-ps PS --noise-mv MV --slicer-noise-mv MV --h0-mv MV --h1-mv MV --integration-ps PS --clock-jitter-ps PS --out FIT` | writes the fit of the link model | `fit_pulse_samples` |
| `superpose --pulse-wave FILE --prbs-wave FILE --column NAME --bits FILE.bits --pulse-launch-s T --from T --h0-mv MV` | PRBS run against the superposed pulse | `superposition_error_mv`, `superposition_error_pct`, `superposition_rms_mv` |
| `noise --wave FILE --from-hz F --to-hz F2 --window-ps T` | noise density integrated over a band | `noise_mv_rms`, `noise_unweighted_mv_rms` |
| `slicer-noise --plus FILE --minus FILE --input-mv MV --vdd V --temp-c C` | slicer integration phase and its input-referred noise | `integration_gain`, `integration_ps`, `integration_drop_v`, `node_cap_ff`, `slicer_noise_mv_rms`, `slicer_reset_noise_mv_rms`, `slicer_thermal_noise_mv_rms` |
| `decisions --wave FILE --vdd V --count N [--skip K]` | slicer decisions read from q three quarters of a period after each rising clock edge, exactly N after the first K | `decisions`, `ones` |
| `probit --levels FILE` | maximum-likelihood fit of a normal CDF to `input_mv ones decisions` lines, with standard errors from the Fisher information, failing unless ones rise with the input and two levels hold both decisions | `sigma_mv`, `sigma_error_mv`, `trip_mv`, `trip_error_mv`, `decisions` |
| `reach --trips FILE --h1-mv MV --height-mv MV` | threshold reach and DAC steps of the eight slicers | `reach_max_mv`, `reach_spare_mv`, `dac_step_min_mv`, `dac_step_max_mv`, and the lines `reach_worst_slicer NAME` and `reach_tightest_slicer NAME` |
| `agree --model LOG --eye LOG --dump FILE --fit FIT` | model against the transistor eye | `height_error_pct`, `width_error_pct`, `scan_centre_error_pct`, `scan_left_error_pct`, `scan_right_error_pct`, `scan_error_pct`, `eye_wall_left_ps`, `eye_wall_right_ps`, `scan_left_ps`, `scan_right_ps`, `phase_offset_ps`, `phase_offset_max_ps` |
| `launch --wave FILE --vdd V [--from T]` | data transitions after the falling edge of clk_word | `data_launch_min_ps`, `data_launch_max_ps`, `data_transitions` |
| `edges --first FILE --second FILE --columns A,B,... --vdd V --from T` | edges of two runs of one deck | `edge_shift_max_ps`, `period_shift_max_ps`, `edges_compared` |

The subcommands of the pi, demux and four-phase benches are listed in the table below. The first four take bare file names and codes, as `benches/clock/phase.sh` and `demux.sh` call them.

| subcommand | purpose | figures printed |
|---|---|---|
| `decode CODE` | levels of en0 to en15, qi and qq of a code, as `pins` | none, one line |
| `sources PLAN` | PWL sources of en0 to en15, qi and qq for a plan of code steps | none, 18 lines |
| `curve UP_EDGES DOWN_EDGES PHASE_TXT WAVE...` | writes the phase curve and checks the clock waves | `pi_delay_min_ps`, `pi_step_max_ps`, `pi_step_min_ps`, `inl_ps`, `dnl_ps`, `monotonic_steps`, `turns`, `pi_up_down_ps`, `edge_faults`, `pi0_fall_period_min_ps`, `pi0_fall_period_max_ps`, `pi0_pulse_min_ps`, `word_period_min_ps`, `word_period_max_ps` |
| `demux WAVE BITS` | word order and launch delay of the demux, exit status 1 on a bit error | `words_checked`, `bit_errors`, `launch_min_ps`, `launch_max_ps` |
| `stimulus --bits N --t0 T --ui T --rise T --h0 V --h1 V --cm V --out PREFIX` | PRBS-7 input of the four-phase bench | none, writes `PREFIX_p.pwl`, `PREFIX_n.pwl` and `PREFIX_bits.txt` |
| `measure --waves FILE --bits FILE --vdd V --t0 T --ui T --skip T` | latch windows of d0 to d3 at the demux capture edges | `setup_dK_ps`, `hold_dK_ps`, `window_dK_ps` for K of 0 to 3, `window_min_ps`, `captures`, `wrong_decisions` |

The slicer kickback bench and the wiring-sensitivity table use the two subcommands below.

| subcommand | purpose | figures printed |
|---|---|---|
| `kickback --plus FILES --minus FILES --decisions both\|sign,... [--levels NAMES] --slp NET --sln NET --clocks A,B,C,D --outputs Q,... --t-ref T --from T --to T --aperture-ps PS --samples N --vdd V` | slicer kickback at slp/sln for each input level and sign, worst of all | `[LEVEL_]plus_*` and `[LEVEL_]minus_*` (input_mv, kick_mv, next_sample_mv, cm_mv, slicer_ones), `LEVEL_kickback_*`, `kickback_mv`, `kickback_next_sample_mv`, `kickback_cm_mv` |
| `wires --single CSV --double CSV` | each row's figure at single and double wire load from two runs' `spec/values.csv`, exit status 1 when a row lacks a figure in either | none, an RST table on stdout |

Wave files are ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`. A column may be named with or without `v(...)`, and `P,N` selects the difference of two columns. `curve` reads out0 and clk_word, and `demux` reads clk_word and data0 to data15, from `wrdata` files written without both settings, which hold no header and a time column before each vector. Every subcommand reads its waves with the same reader and its numbers with the same parser, which refuses hex, infinite and NaN values, so a failed ngspice measure never becomes a figure.

## 2. Channel

The channel is a coupled differential stripline followed by an edge connector and the off-chip coupling capacitors, in that order from the transmitter. Its parameters are given in the table below.

| part | value |
|---|---|
| stripline | 500 ps, Zodd 50 Ω, Zeven 62 Ω, 2 Ω DC per leg |
| skin loss | Rs √f (1 + j) per leg, Rs set so that the loss at 10 GHz is 14.0 dB |
| dielectric | Djordjevic-Sarkar between 1 MHz and 1 THz, tan δ 0.02 at 10 GHz |
| connector | 30 ps, Zodd 58 Ω, Zeven 72 Ω, lossless |
| coupling capacitors | 100 nF per leg at the receiver end |

`s21.txt` holds f_hz, sdd21_db and the unwrapped phase_rad from 10 MHz to 40 GHz in 10 MHz steps. It comes from the exact line (ABCD matrices of the telegrapher solution with complex Z and Y) in the odd mode, 50 Ω per leg at both ends.

`channel.sp` is an RLGC ladder of 200 cells of 2.5 ps per leg with K and a coupling capacitor between the legs. The skin effect is 8 parallel R-L branches and the dielectric loss 6 series R-C (Debye) branches on the ground and mutual capacitances. Both are fitted by least squares with non-negative weights from 10 MHz to 40 GHz, on fixed corner frequencies two a decade, and a branch whose weight would be negative is dropped. The loss networks sit every fourth cell (10 ps), and the connector is 10 lossless cells of 3 ps. The ladder's resistors and capacitors are board parts, so they carry no rscale or cscale. Node 0 is used inside.

The figures below come from the channel model (`miyori channel`) and from ngspice runs of the generated ladder in `tests/channel`.

| figure | value | source |
|---|---|---|
| loss at 10 GHz, exact line | 14.000 dB | `miyori channel` |
| loss at 10 GHz, ladder as a lumped cascade | 14.001 dB | `miyori channel` |
| group delay, 1 to 10 GHz | 545 ps | `miyori channel` |
| worst ladder error to 20 GHz, ngspice .ac against s21.txt | 0.12 dB | `ladder_ac_follows_s21_within_half_a_db` |
| pulse peak, ladder transient against inverse DFT of s21.txt | 152.6 mV against 153.0 mV, 690.3 ps against 689.0 ps | `ladder_pulse_matches_inverse_transform_of_s21` |
| transient cost, channel alone, 15 ns | about 31 s of one core | ngspice, `tran 0.5p 15n 0 1p` |

Above 20 GHz the ladder loses more than the line (1.1 dB more at 30 GHz), because of its lumped cells.

## 3. Transmitter

The transmitter subcircuit holds one PWL source a leg behind 50 Ω, with 150 fF of pad to ground on each output. The source swings 1.6 Vppd around 0.35 V, which launches 800 mVppd into a matched 100 Ω load. Edges are linear ramps of 20 ps (12 ps from 20 to 80 %). The first bit starts after M lead-in bits at zero differential, so the coupling capacitors keep their operating-point charge.

The PRBS-7 is x^7 + x^6 + 1, so bit n is b(n−6) XOR b(n−7). The generator's state holds the last seven bits with the newest in bit 0, and starts at 1 + (S mod 127). The pulse pattern sends one bit at +1 after the idle lead-in and zero differential after it, so its response is the pulse response p(t) of the ±1 bit model. The clock pattern is 1010.

Each bit boundary draws one Gaussian value, whether or not the data moves there. The values come from a Box-Muller transform on `std::mt19937_64` seeded with S, so a seed gives the same edges with every standard library. The random jitter is 0.01 UI rms, and the sinusoidal jitter is 0.05 UIpp at 100 MHz with zero phase at t = 0. `--no-jitter` removes both.

`FILE.bits` has one line a bit (index, value 0 or 1, centre time in seconds without jitter) after `#` comment lines that name the pattern, seed, PRBS state and whether jitter is on (`jitter on` or `jitter off`). The model eye regenerates the edges from that line.

## 4. Measurements

### 4.1 Link measurements

`compare` settles at the first received window (24 bits by default) that appears anywhere in the sent list and skips the bits up to its end. It then compares the next `--count` received bits against every shift of the sent list and prints the fewest errors. A stream in which no window is found (stuck or inverted output) is compared from its first bit and counts about half its bits in error. Too few bits after settling is a failure.

`eye` samples the differential column at every sent bit after `--from`. It subtracts h1 when the previous sent bit is 1 and adds it when it is 0. The latency is found by correlating the samples with the sent bits on a 1 ps grid, taking the first peak above 80 % of the largest, because a periodic pattern correlates again one period later. The open region is found over two UI around that peak, and the eye is then scanned over one UI around the region's middle on a 0.5 ps grid. The opening at a phase is the lowest one minus the highest zero. The height is the largest opening, and the width is the longest circular run of open phases. `eye_centre_s` is the absolute time of the first compared sample at the centre of that run. `--dump` writes the traces and the opening curve for `doc/plots/eye.gp`.

`pulse` takes the baseline as the mean over the last 10 UI before `--t0`, clear of the start-up near time zero, and the peak on a 0.1 ps grid after `--t0`. h1 and h−1 are read one UI after and before the peak. A response whose largest excursion is negative is refused as a swapped pair.

`energy` averages the current column over [T, T2] by the trapezoid rule and adds the reference current at vdd. By default the column is the supply current, positive when the supply delivers power (for example `let isupply = -i(vdd)`). ngspice reports a source's current as flowing into its + node, so a raw `i(vdd)` column reads negative and needs `--current source`, which negates it. A mean supply current that is not positive is refused, because it means the column or the convention is wrong.

Level crossings are interpolated linearly between samples. A rising crossing goes from below the level to at or above it and a falling one back, so rising and falling crossings alternate. Every bench measurement below uses vdd/2 as its level unless it says otherwise.

### 4.2 Lane bench

`difference` takes half the difference of a run and a run with the transmitter's legs swapped, interpolated onto the first run's time points. What the slicers' clock feedthrough and kickback add to both runs cancels, and the pulse remains. The second run must span the first.

`shift` averages the rising edges of each phase after `--from`, taken against the ck0 source crossings at the clock edge plus 200 ps steps, and subtracts the phase curve's delay of that phase's code. Each shift is wrapped into (−100, 100] ps. The mean and the spread over the four phases are printed.

`fit` samples the pulse on a 1 ps grid from its launch to the end of the run, less the baseline, adds the shift to the phase curve and writes the fit records of section 5.2 with `pulse_start_ps 0` and `pulse_step_ps 1`.

`superpose` launches bit m half a UI before its centre, sums ±(pulse − its baseline) over the sent bits, adds the PRBS run's baseline (its mean over the last 10 UI before the first launch) and compares the sum with the PRBS run from `--from` to the end of the last bit. Fewer than 100 compared points is a failure.

`noise` integrates the density squared over the band by the trapezoid rule, weighted by |sin(πfT)/(πfT)|² with T the integration window, and prints the rms with and without the weight. The run must span the band.

`slicer-noise` reads two runs of a slicer at opposite inputs with the columns clk, dp, dn and isl (its ground current). The integration gain is the first peak of the difference of dp − dn between the runs over twice the input, within 40 ps of the clock's rising crossing, and ends where the gain falls below half its peak. The node capacitance is the ground charge from 20 ps before the edge to the peak over twice the common-mode drop. The input-referred noise is 2kT/(C A²) for the reset of both nodes plus 4kTγ(1 + 0.5)/(A C) for the input and trim pairs, with γ of 1.

`reach` takes |offset| + |h1| + H/2 of each slicer as the DAC excursion that the vertical scan needs, and 31 steps less that reach as its spare. The largest reach and the least spare are printed with their slicers.

`agree` compares the model's eye height, width and scan centre with the transistor eye as shares of the transistor figures. The transistor eye's walls are where its opening curve (from `eye --dump`) first falls to zero on each side of the centre. The model's wall codes become sampling instants through the fit's clock_to_bit, phase curve and each phase's mean aperture, averaged over the four phases on codes c + 16k, and their errors are shares of the transistor eye's width. `scan_error_pct` is the largest of the three errors. `phase_offset_ps` is the mean of the four trained codes' sampling instants less the eye centre, and `phase_offset_max_ps` the largest of them.

`launch` times every transition of data0 to data15 after `--from` from the latest falling clk_word crossing before it. `edges` pairs the rising and falling crossings of each named column after `--from` in two runs, which must count the same edges, and prints the largest shift and the largest change of the last column's rising-edge periods.

### 4.3 Pi and demux benches

A plan holds `start CODE` once and then `step TIME_PS CODE [GAP_PS]` lines, one code step a line. A step across a quadrant boundary moves its second bit GAP_PS (100 ps unless given) after the first, and a quadrant select moves only while no cell takes its input. Bit changes closer than the 20 ps ramp are refused. `sources` prints one PWL source a pin with 20 ps ramps between `0` and `{vdd}`.

`curve` reads `EDGE code tref t1 t2 swing` lines of every code in each direction. A code whose output period is more than 10 ps from 200 ps, or whose swing is below 0.45 V, is refused. Each curve is unwrapped from code 0 into a delay within half a period of its neighbour. The INL is the largest departure from a line of 3.125 ps a code through the curve's mean, the DNL the largest step error including the step from code 63 back to code 0, and `turns` the total of the steps in periods, rounded half to even. The written curve is the mean of both directions on one unwrapping. Each wave is checked from 1 ns on, at half its highest out0 level, for the faults in the table below, which add over waves. Successive rising or falling edges fall in slots of 200 ps for out0 and 800 ps for clk_word. Over directions and waves `monotonic_steps` and every `*min_ps` figure take the least, `turns` the count furthest from 1 and the rest the most.

| fault | counted when |
|---|---|
| missing edge | a slot without an edge, one fault a slot |
| extra edge | two edges in one slot |
| edge off its slot | an edge more than 50 ps from its slot |
| short pulse | out0 high or low for less than 60 ps |
| runt | out0 or clk_word leaves the band below 20 % or above 80 % of the top and returns without reaching the other |

`demux` takes half of clk_word's highest level as its level. It captures data0 to data15 at each rising clk_word crossing by the last sample at or before it, skips the first three words and needs six more. It finds the first of them in the bit list and counts the bit errors of every word that the list still covers. Launch delays are the data transitions within 400 ps after each falling clk_word crossing from the fourth on, and at least 16 are needed.

### 4.4 Four-phase bench

`stimulus` drives h0 a(n) + h1 a(n−1) split over both sides around the common mode, with a(n) = ±1 of PRBS-7 (x^7 + x^6 + 1) from the all-ones state, and a linear ramp of `--rise` at the start of each bit.

`measure` takes d0 and d3 on the falling crossings of ck0 and d1 and d2 on its rising ones, after `--skip`. The bit behind a capture is the one whose UI holds the latest rising crossing of the phase's own clock before it, counted from `--t0`. Setup is the time from the last change of d[k] to the capture, hold the time from the capture to the next change, and the window the smaller of the two. A phase without a capture, without a change or without a change on one side of its captures is refused, as is a wave file whose first column is not named time.

## 5. Link model

### 5.1 Signal and decisions

The model follows the lane one sample at a time. The slicer input is built from the pulse response p(t) of the fit, whose origin is the launch of the bit, as a sum of steps

y(t) = Σ (a(m) − a(m−1)) s(t − e(m)),  s(t) = Σ_{k≥0} p(t − kT)

with a(m) = ±1 the bits, e(m) the jittered launch edges and T one UI. With nominal edges this is the bit model y = Σ a(m) p(t − mT) of the architecture, section 7. Written as steps, an edge at which the data does not change carries no jitter, as in the bench transmitter. Past the pulse record s(t) repeats every UI, and bits that have left the record enter as one settled level at their nominal edge.

The model's transmitter sends PRBS-7 from state 1 + (seed mod 127) and jitters each edge exactly as `tx` does, from a Gaussian source seeded with the seed. The noise v is Gaussian with the rms of `noise_mv_rms` and `slicer_noise_mv_rms` summed in power, from a second source seeded with the seed XOR 0x9E3779B97F4A7C15, and is added to every sample. The receiver's clock jitter of the fit does not move the model's samples, so training draws the same random values whatever its figure. Only the statistical eye and the stacked bound count it.

Phase k of clock cycle j samples at

t(j, k) = clock_to_bit_ps + φ(c0) + [φ(ck) − φ(c0)] mod 200 ps + aperture + 200 ps × j

on the bit grid, with φ the fit's phase curve, ck the code of phase k and the aperture that of the slicer in use. Phase 0 follows a code change the short way round, so a step from 63 to 0 moves the sample by one step and slips no bit, as the lane's clocks do. The other phases are placed within one period after phase 0, so the four samples of a cycle stay in order.

Each phase has two slicers with the thresholds T = (code − 32) × step + offset of the fit, and decides d = [y > T]. Its select is listed in the table below.

| condition | slicer used |
|---|---|
| force_up | up slicer (force_up wins when both forces are set) |
| force_dn | dn slicer |
| previous decision in time is 1 | up slicer |
| previous decision in time is 0 | dn slicer |

The previous decision of phase 0 is phase 3 of the cycle before. cal_short makes y zero, so each slicer sees its own offset and the noise, and a model built without input signal does the same on every word. The model starts once the pulse record has passed, so its first words carry no start-up.

The calls of `link.hpp` are listed in the table below.

| call | function |
|---|---|
| `LinkFit::read(path)` | reads a fit, throws `Failure` on a missing, garbled or incomplete file |
| `LinkFit::pulse_at(t_ps)` | pulse at t by linear interpolation with any flat h1 change added, 0 outside the record |
| `code_from_enables(en16, qi, qq)` | interpolator code of the enables and quadrant selects, throws on a non-thermometer pattern |
| `enables_from_code(code)` | enables and quadrant selects of a code |
| `LinkModel(fit, seed, input_signal)` | model with a fixed seed, no input signal when `input_signal` is false |
| `LinkModel::word(inputs)` | next 16 decisions, data[4j+k] is phase k in cycle j, [0] oldest |
| `LinkModel::set_offset_mv(slicer, mv)` | offset of one slicer, up0 dn0 up1 dn1 ... |
| `LinkModel::set_h1_mv(mv)` | moves the first post-cursor one UI after the peak to mv, flat over its UI |
| `LinkModel::set_jitter`, `set_noise` | transmit jitter and noise on or off, for tests |
| `statistical_eye(fit, codes)` | horizontal opening at 1e-12 of a trained lane and its terms |
| `stacked_eye(fit)` | the stacked bound printed beside it |
| `windowed_fit(fit, width_ps)` | the fit with its pulse averaged over the slicer's window |
| `regenerate_transmitter(bits)`, `model_eye(fit, input)` | model eye on the bits of a `tx` run |

The interpolator code of a pattern is 16Q + s, with the quadrant Q from qi and qq (0 for neither, 1 for qi, 2 for both, 3 for qq) and s the count of enables, or 16 minus the count in an odd quadrant. A quadrant select changes in a step of its own (architecture, section 2), and the states that this passes through, all 16 cells on cq or none in an odd quadrant, read as the next quadrant's first code. So every state that the logic drives gives a valid code.

`set_h1_mv` adds its change flat over the UI centred on the cursor one UI after the pulse peak, so at every sampling time within half a UI of the peak h1 moves by the change and h0, h2 and h−1 keep their values. The change is held beside the samples (`LinkFit::h1_change`) and summed exactly by `pulse_at`, the step response and the slicer's window, because the 1 ps grid would ramp its edges into h0 and h2. It has no record in the fit file, and the fit writer refuses a fit that carries one.

### 5.2 Fit file

The fit is plain text with `#` comments and one record a line, written by the model bench at a corner. Every record must appear, and only once, or the file is refused. The records are listed in the table below.

| record | values |
|---|---|
| `corner` | name |
| `ui_ps`, `period_ps` | 50 and 200, the period must be four UI |
| `clock_to_bit_ps` | ck0 source crossing minus the bit grid origin |
| `pulse_start_ps`, `pulse_step_ps` | time of the first pulse sample after launch, and the sample spacing |
| `pulse` | pulse response at the slicer input in mV, baseline removed, one line |
| `phase CODE DELAY_PS` | 64 lines, interpolator output edge after ck0's source crossing |
| `slicer NAME OFFSET_MV STEP_MV APERTURE_PS` | 8 lines, up0 dn0 up1 dn1 up2 dn2 up3 dn3, step positive |
| `noise_mv_rms`, `slicer_noise_mv_rms` | front-end noise integrated over the band, and the slicer's own |
| `h0_mv`, `h1_mv` | cursors at the pulse peak and one UI later |
| `integration_ps` | the slicer's integration time from the slicer noise run, 0 to one UI |
| `clock_jitter_ps` | rms random jitter that the receiver's clock path (clk_rx, the interpolator's mixer and buffer) adds at the slicer clock, not negative |

Transmit jitter is not part of the fit. The model uses the specification's 0.01 UI rms random and 0.05 UIpp sinusoidal jitter at 100 MHz. The receiver's clock jitter is measured at each corner and so belongs to the fit.

`tests/cases/model/synthetic.fit` is a hand-made input for the tests and for `miyori-link` before the model bench runs. Its pulse is a sum of raised-cosine pulses (roll-off 1) scaled to cursors of 50 mV (h0) and −4.9 mV (h1, −4.52 mV one UI after the sampled peak), peaking 699 ps after launch. Its phase curve is linear at 3.125 ps a code, its slicers have offsets within 3.3 mV, 3 mV steps and 8 ps aperture, its noise is 1.0 mV in all, its integration window is 3.5 ps and its receiver clock jitter 0.3 ps rms.

### 5.3 Statistical eye

The statistical eye estimates the horizontal opening at 1e-12 of a trained lane. `miyori-link train` takes it after training, on the codes that the logic holds (each phase's interpolator code and the up and dn DAC codes of its two slicers), and prints it as `opening_ui`. A training that ends in fail prints every figure of this eye as nan.

The pulse is first averaged over a box of the fit's `integration_ps`, the window that already weights the front end's noise. The box is centred on the sampling time, because the aperture delay is measured where an input edge flips the decision, which is the middle of the window.

Sampling times run over two UI round the pulse peak on a 0.1 ps grid. At each time the cursors other than h0 and h1 form the ISI distribution, each one ±c with equal weight, on 0.01 mV bins. Each slicer has the threshold T = (code − 32) × step + offset with which the model decides. The up slicer follows a one, so a one is lost when h0 + h1 + ISI + noise ≤ T and a zero when −h0 + h1 + ISI + noise > T, and the dn slicer mirrors this with −h1. The voltage error rate of a slicer is the mean of its two cases with Gaussian noise of `noise_mv_rms` and `slicer_noise_mv_rms` summed in power. A phase's rate is the mean of its two slicers, each taken at its own aperture, on times that carry the mean aperture of the phase.

The transmit and receiver jitter are averaged into the sampling time: the error rate at t is the mean of the voltage error rate at t + j over the density of j. That density is a Gaussian of the transmit 0.01 UI rms and the fit's `clock_jitter_ps` summed in power (kept to 10 sigma), convolved with the arcsine density of the 0.05 UIpp sinusoid. At 100 MHz the sinusoid's phase is random over a training. The span of a phase is its longest run at or below 1e-12, at most one UI, with its edges placed between grid points on the logarithm of the rate, and its centre is the middle of that run. A closed eye is centred on its lowest rate.

Each phase's trained sampling time is clock_to_bit_ps + φ(code) + the mean aperture, as the model samples. Its distance from the phase's own centre is folded into ±UI/2. The phase's span is reduced by twice that distance, and never by less than the largest interpolator step within two codes of the trained code, which covers the quantisation. The opening is the smallest reduced span of the four phases. Its terms are printed in the table below, with K of 0 to 3.

| figure | meaning |
|---|---|
| `opening_ui`, `opening_phase` | opening at 1e-12 and the phase that sets it |
| `phaseK_up_threshold_mv`, `phaseK_dn_threshold_mv` | trained thresholds of the phase's two slicers |
| `phaseK_span_ui`, `phaseK_centre_ps` | open span and its centre after the launch |
| `phaseK_sampling_ps`, `phaseK_distance_ps` | trained sampling time and its folded distance from the centre |
| `phaseK_step_ps`, `phaseK_reduction_ui`, `phaseK_opening_ui` | largest step near the code, the reduction and the reduced span |
| `rj_ui_rms`, `sj_ui_pp`, `sj_hz` | transmit jitter assumed |
| `clock_jitter_ps_rms` | receiver clock jitter assumed, the fit's `clock_jitter_ps` |
| `noise_mv_rms`, `window_ps` | total noise assumed and the slicer's window |

The stacked figure is printed beside the opening as `opening_stacked_ui`, a conservative bound that keeps the earlier method. It takes the longest run open at 1e-12 on a 0.5 ps grid from ISI and noise alone, without the window, with h1 as measured one UI after the peak and no slicer offset, and subtracts the terms in the table below. Its figures carry the prefix `stacked_`.

| term | value |
|---|---|
| random jitter, `stacked_rj_ui` | 2 × 7.03 × the transmit 0.01 UI and the receiver's clock jitter summed in power (dual-Dirac at Q = 7.03 each side) |
| sinusoidal jitter, `stacked_sj_ui_pp` | 0.05 UI peak to peak |
| quantisation, `stacked_quantisation_ui` | largest interpolator step within two codes of each phase's centre code, in UI |
| centring, `stacked_centring_ui` | 0.7 × INL amplitude, the INL taken as the largest deviation from a line of 200/64 ps a code through the curve's mean, as the pi bench reads it |

The stacked centre code (`stacked_centre_code`) is phase 0's code whose sampling time lies nearest the eye centre on the bit grid, and the other phases take it plus 16k.

The opening on the fits in `tests/cases/link`, without receiver clock jitter and trained through `miyori-link train` with the bits of each corner's lane run, is listed in the table below (model, run folders build/eye/noise_fit, noise_2.0 and noise_1.0, the last two on copies of the fits with `slicer_noise_mv_rms` set to 2.0 and 1.0 mV).

| slicer noise | tt | ss | ff |
|---|---|---|---|
| fit's own (4.29, 5.32 and 3.15 mV), opening | 0.225 UI | −0.180 UI | 0.326 UI |
| fit's own, stacked | 0.059 UI | −0.327 UI | 0.156 UI |
| 2.0 mV, opening | 0.435 UI | 0.228 UI | 0.458 UI |
| 2.0 mV, stacked | 0.279 UI | 0.162 UI | 0.276 UI |
| 1.0 mV, opening | 0.474 UI | 0.265 UI | 0.497 UI |
| 1.0 mV, stacked | 0.329 UI | 0.242 UI | 0.326 UI |

### 5.4 Model eye

`modeleye` regenerates the transmitter's levels and edges from the pattern, seed and jitter line of the `.bits` file, and refuses a file whose bits differ from its seed or lie off the UI grid. It builds y(t) without noise on a 0.25 ps grid, because ngspice's devices are silent in transient, and measures it as `eye` measures the transistor waveform, with the fit's h1 subtracted or added by the previous sent bit. So the height is the largest vertical opening and the width the span of open phases on a 0.5 ps grid. The lane bench compares both with the transistor eye on the same bits, within the specification's 20 %.

On `synthetic.fit` and the 254 PRBS bits of `tx --seed 1` with jitter, the model eye is 81.1 mV by 0.850 UI (model, run folder build/model_core).

## 6. Tests

`make -C model test` builds and runs every test and ends with a line `N passed, N failed`. A case counts one, or each of its own checks when it counts several, as the bench measurement cases do (`test_lane_tools.cpp`, `test_clock_tools.cpp` and `test_window.cpp`). The unit tests check each measurement against a signal with a known answer, and a missing or garbled input must fail. The ngspice tests run the generated ladder and transmitter with `num_threads=1` and no transistors. Their limits and the results of the last run are listed in the table below.

| test | limit | last run |
|---|---|---|
| ladder .ac against s21.txt, 100 MHz to 20 GHz | within 0.5 dB | 0.12 dB worst |
| ladder loss at 10 GHz | 14.0 ± 0.2 dB | 13.99 dB |
| ladder pulse against inverse DFT of s21.txt | peak within 3 %, peak time within 2 ps, h1 within 3 % of the peak | 152.6 against 153.0 mV, 690.3 against 689.0 ps |
| transmitter into 100 Ω | 800 mVppd within 2 % | 800.0 mVppd |
| transmitter edge, 20 to 80 % | 12 ± 0.3 ps at the source, 12 to 16 ps at the load | 12.00 ps, 12.53 ps |
| lead-in | within 1 mV of zero differential | passed |
| jitter at the load | every crossing within 0.2 ps of its jittered edge | 0.000 ps |
| channel eye against pulse superposition | height within 2 %, width within 0.02 UI | 125.16 against 125.11 mV, 0.630 against 0.630 UI |

The link model's tests use pulses with a known answer, mostly a flat 40 mV bit over [100, 150) ps after launch, and are listed in the table below.

| test | known answer |
|---|---|
| fit reader | the synthetic fit is read back, and 27 broken copies (a record missing, garbled, repeated or out of range, the integration window and the clock jitter each missing, garbled, without a value, negative or repeated, a cut file, an empty file), 14 copies with a field too many on one record of fixed length (every record but the pulse) and a missing file are refused, while a comment after a slicer's fields is read |
| code_from_enables | all 64 codes of the logic's decode and the four quadrant-change states, with 0101, a lone top enable and 17 enables refused |
| sent bits | no error over 8000 samples, phases one UI apart, another seed differs |
| aperture | 7.7 ps of aperture and 12.3 ps of clock_to_bit sample 45 ps into each bit without error, where a second aperture would land in the next bit |
| threshold direction | input shorted, 1 mV noise: code 32 gives 50 % ones, code 33 0.13 % and code 31 99.87 % |
| slicer offset | 2 mV on up2 alone gives 2.3 % ones on phase 2 |
| forces and select | force_up and force_dn take their slicer, a free select alternates, no input signal acts as the short |
| DFE branch | h1 of 48 mV on h0 of 40 mV: no error at ±48 mV, errors when the branches are swapped or the DFE is off |
| flat h1 | +10 mV on the synthetic fit moves h1 by the change at the peak + d for d from −24.99 to +24.99 ps and leaves h0, h2 and h−1, the step response moves by the change from the h1 cursor on, a 10 ps window sees all of it inside, half on its edge and none 5 ps before, and the statistical eye of each phase is within 0.005 UI of a pulse edited by hand on its grid, whose edges ramp over 1 ps |
| transmit jitter | no error when off, and 1 ps before the bit's end random jitter alone and sinusoidal jitter alone lose the expected share of transitions within 15 % and 10 % |
| stacked eye, flat bit | 1.0 UI before jitter, opening 1 − 0.1406 − 0.05 − 0.0625 UI, and 0.5 ps of receiver jitter makes the random term √2 × 0.1406 UI |
| stacked eye, noise | open at Q = 8, closed at Q = 6.7 |
| stacked eye, ISI | 20 mV of h2 on a 40 mV triangle gives 0.5 UI, and less with 1 mV noise, a flat h1 is removed and a sloped one leaves 0.571 UI |
| stacked eye, interpolator | an 8 ps step beside the centre code counts and one far from it does not, and a 4 ps sine INL gives 0.056 UI |
| statistical eye, one cursor | a 40 mV triangle with 1 and 2 mV of noise spans 2 × 25 (1 − Q⁻¹(1e-12) σ / 40) ps, centred, less one step, and with 20 mV of h2 the span solves ½ Q((p − 20)/σ) + ½ Q((p + 20)/σ) = 1e-12 |
| statistical eye, vertical edges | on a flat bit without noise the convolved jitter matches the stacked span and opening within 0.01 UI |
| statistical eye, sloped edge | random jitter alone adds in quadrature to 0.625 ps of timing noise, 2 × (25 − Q⁻¹ √(0.625² + 0.5²)) ps, under half the stacked cost, and both jitter terms cost under half their stacked sum |
| statistical eye, receiver jitter | on the sloped edge 0.5 ps of receiver jitter adds in power to the transmit 0.5 ps and the 0.625 ps of timing noise, alone it gives 2 × (25 − Q⁻¹ √(0.625² + 0.5²)) ps, as much receiver as transmit random jitter opens exactly as √2 times the transmit figure alone, and the opening falls at 0, 0.2, 0.4, 0.8 and 1.6 ps |
| statistical eye, no receiver jitter | the synthetic fit at code 7 with thresholds at ±h1 opens 0.624965 UI, the transmit jitter's figure, and its own 0.3 ps opens less |
| statistical eye, aperture | with 7.7 ps of aperture each phase samples at 125 + 50k ps, on the triangle's centre, with the span of the triangle, and with up1 at 6.7 ps and dn1 at 8.7 ps phase 1 spans the level that solves ½ Q((p − 1.6)/σ) + ½ Q((p + 1.6)/σ) = 1e-12 and sets the opening |
| statistical eye, offsets | +2 mV on up1 with −4 mV on dn3 and the reverse each give the closed-form span of each phase, the worst phase follows the 4 mV slicer, and phase 0 keeps its span |
| statistical eye, trained h1 | a flat 12 mV h1 is cancelled by codes 36 and 28, leaves 12 mV at codes 32 and 24 mV with the codes swapped |
| statistical eye, trained codes | phase 2 two codes late loses 12.5 ps and sets the opening, an 8 ps step beside the code is the floor, one far from it is not, and codes outside 0 to 63 are refused |
| statistical eye, window | a flat bit under a 10 ps and a 20 ps box spans 50 − 2 Q⁻¹(2e-12) W σ / 80 ps centred on the bit, the filtered edge is half height at the edge, and a negative window is refused |
| model against its eye | on synthetic.fit without noise or jitter, 15 error-free code offsets (0.9375 UI) against a model eye of 0.900 UI, within one step |
| model eye | a flat bit gives 80 mV by 1.0 UI and a triangle with h2 40 mV by 0.5 UI, h1 of 15 mV removed or left in gives 80 or 50 mV, jitter narrows the eye, and a file without its jitter line or with another seed is refused |
| modeleye subcommand | the synthetic fit opens, and a missing argument or bits file, a garbled fit, a fit without its window and an unknown subcommand (stateye) are refused with one line |

The whole suite takes about 90 s of one core, most of it in the two 8.9 ns transmitter and channel runs. The link model's tests take about 4 s, and those of the bench measurements under 1 s.
