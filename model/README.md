# miyori link tools

## 1. Design

`miyori` is one C++17 program with a subcommand for each link tool: the project channel, the bench transmitter, the measurements that the lane and model benches take from ngspice waveforms, and the bit-by-bit link model. `make -C model` builds `build/bin/miyori` and the library `build/model/libmiyori.a`, whose headers stay in `model/src`. `miyori-link`, which wraps the Verilated rx_logic, links against that library through `model/src/link.hpp`. `make -C model test` runs the unit tests and the ngspice tests of the channel ladder and the transmitter. Every subcommand exits with a non-zero status and a one-line message on a missing, wrong or garbled argument or file.

The subcommands are listed in the table below.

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
| `stateye --fit FIT [--no-jitter]` | statistical eye at 1e-12 from a fit | `opening_ui`, `eye_width_isi_ui`, `rj_ui_rms`, `rj_ui`, `sj_ui_pp`, `quantisation_ui`, `centring_ui`, `noise_mv_rms`, `inl_ps`, `step_max_ps`, `centre_ps`, `centre_code` |
| `modeleye --fit FIT --bits FILE.bits [--from T]` | model eye on the bits and edges that `tx` sent | `eye_height_mv`, `eye_width_ui`, `eye_delay_s`, `eye_bits` |

Wave files are ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`. A column may be named with or without `v(...)`, and `P,N` selects the difference of two columns.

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

`compare` settles at the first received window (24 bits by default) that appears anywhere in the sent list and skips the bits up to its end. It then compares the next `--count` received bits against every shift of the sent list and prints the fewest errors. A stream in which no window is found (stuck or inverted output) is compared from its first bit and counts about half its bits in error. Too few bits after settling is a failure.

`eye` samples the differential column at every sent bit after `--from`. It subtracts h1 when the previous sent bit is 1 and adds it when it is 0. The latency is found by correlating the samples with the sent bits on a 1 ps grid, taking the first peak above 80 % of the largest, because a periodic pattern correlates again one period later. The open region is found over two UI around that peak, and the eye is then scanned over one UI around the region's middle on a 0.5 ps grid. The opening at a phase is the lowest one minus the highest zero. The height is the largest opening, and the width is the longest circular run of open phases. `eye_centre_s` is the absolute time of the first compared sample at the centre of that run. `--dump` writes the traces and the opening curve for `doc/plots/eye.gp`.

`pulse` takes the baseline as the mean over the last 10 UI before `--t0`, clear of the start-up near time zero, and the peak on a 0.1 ps grid after `--t0`. h1 and h−1 are read one UI after and before the peak. A response whose largest excursion is negative is refused as a swapped pair.

`energy` averages the current column over [T, T2] by the trapezoid rule and adds the reference current at vdd. By default the column is the supply current, positive when the supply delivers power (for example `let isupply = -i(vdd)`). ngspice reports a source's current as flowing into its + node, so a raw `i(vdd)` column reads negative and needs `--current source`, which negates it. A mean supply current that is not positive is refused, because it means the column or the convention is wrong.

## 5. Link model

### 5.1 Signal and decisions

The model follows the lane one sample at a time. The slicer input is built from the pulse response p(t) of the fit, whose origin is the launch of the bit, as a sum of steps

y(t) = Σ (a(m) − a(m−1)) s(t − e(m)),  s(t) = Σ_{k≥0} p(t − kT)

with a(m) = ±1 the bits, e(m) the jittered launch edges and T one UI. With nominal edges this is the bit model y = Σ a(m) p(t − mT) of the architecture, section 7. Written as steps, an edge at which the data does not change carries no jitter, as in the bench transmitter. Past the pulse record s(t) repeats every UI, and bits that have left the record enter as one settled level at their nominal edge.

The model's transmitter sends PRBS-7 from state 1 + (seed mod 127) and jitters each edge exactly as `tx` does, from a Gaussian source seeded with the seed. The noise v is Gaussian with the rms of `noise_mv_rms` and `slicer_noise_mv_rms` summed in power, from a second source seeded with the seed XOR 0x9E3779B97F4A7C15, and is added to every sample.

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
| `LinkFit::pulse_at(t_ps)` | pulse at t by linear interpolation, 0 outside the record |
| `code_from_enables(en16, qi, qq)` | interpolator code of the enables and quadrant selects, throws on a non-thermometer pattern |
| `enables_from_code(code)` | enables and quadrant selects of a code |
| `LinkModel(fit, seed, input_signal)` | model with a fixed seed, no input signal when `input_signal` is false |
| `LinkModel::word(inputs)` | next 16 decisions, data[4j+k] is phase k in cycle j, [0] oldest |
| `LinkModel::set_offset_mv(slicer, mv)` | offset of one slicer, up0 dn0 up1 dn1 ... |
| `LinkModel::set_h1_mv(mv)` | moves the first post-cursor to mv |
| `LinkModel::set_jitter`, `set_noise` | transmit jitter and noise on or off, for tests |
| `statistical_eye(fit)` | horizontal opening at 1e-12 and its terms |
| `regenerate_transmitter(bits)`, `model_eye(fit, input)` | model eye on the bits of a `tx` run |

The interpolator code of a pattern is 16Q + s, with the quadrant Q from qi and qq (0 for neither, 1 for qi, 2 for both, 3 for qq) and s the count of enables, or 16 minus the count in an odd quadrant. A quadrant select changes in a step of its own (architecture, section 2), and the states that this passes through, all 16 cells on cq or none in an odd quadrant, read as the next quadrant's first code. So every state that the logic drives gives a valid code.

`set_h1_mv` adds a triangle one UI wide each side of the cursor one UI after the pulse peak, so h0, h2 and h−1 keep their values.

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

Transmit jitter is not part of the fit. The model uses the specification's 0.01 UI rms random and 0.05 UIpp sinusoidal jitter at 100 MHz.

`tests/cases/model/synthetic.fit` is a hand-made input for the tests and for `miyori-link` before the model bench runs. Its pulse is a sum of raised-cosine pulses (roll-off 1) scaled to cursors of 50 mV (h0) and −4.9 mV (h1, −4.52 mV one UI after the sampled peak), peaking 699 ps after launch. Its phase curve is linear at 3.125 ps a code, its slicers have offsets within 3.3 mV, 3 mV steps and 8 ps aperture, and its noise is 1.0 mV in all.

### 5.3 Statistical eye

The statistical eye scans the sampling time over two UI round the pulse peak on a 0.5 ps grid. At each time the cursors other than h0 and h1 form the ISI distribution, each one ±c with equal weight, on 0.01 mV bins. The DFE removes h1 as measured one UI after the peak, so each branch keeps a residual ±(p(t + T) − h1). The error rate is the distribution's weight below −h0 − residual after the Gaussian noise, averaged over both branches, and a time is open when it is at most 1e-12. The longest open run, at most one UI, is the eye width before jitter. The horizontal opening at 1e-12 is that width less the terms in the table below, as in the timing budget of the architecture, section 4.2.

| term | value |
|---|---|
| random jitter | 2 × 7.03 × 0.01 UI (dual-Dirac at Q = 7.03 each side) |
| sinusoidal jitter | 0.05 UI peak to peak |
| quantisation | largest interpolator step within two codes of each phase's centre code, in UI |
| centring | 0.7 × INL amplitude, the INL taken as the largest deviation from a line of 200/64 ps a code through the curve's mean, as the pi bench reads it |

The centre code is phase 0's code whose sampling time lies nearest the eye centre on the bit grid. The other phases take it plus 16k. `--no-jitter` leaves out both transmit jitter terms.

The statistical eye of `synthetic.fit`, from the model (`miyori stateye`, run folder build/model_core), is listed in the table below.

| figure | value |
|---|---|
| eye width before jitter, ISI and 1.0 mV noise | 0.810 UI |
| random jitter at 1e-12 | −0.141 UI |
| sinusoidal jitter | −0.050 UI |
| quantisation, 3.125 ps step | −0.063 UI |
| centring, no INL | 0 UI |
| opening at 1e-12 | 0.557 UI |
| centre | 699.5 ps after launch, code 7 |

### 5.4 Model eye

`modeleye` regenerates the transmitter's levels and edges from the pattern, seed and jitter line of the `.bits` file, and refuses a file whose bits differ from its seed or lie off the UI grid. It builds y(t) without noise on a 0.25 ps grid, because ngspice's devices are silent in transient, and measures it as `eye` measures the transistor waveform, with the fit's h1 subtracted or added by the previous sent bit. So the height is the largest vertical opening and the width the span of open phases on a 0.5 ps grid. The lane bench compares both with the transistor eye on the same bits, within the specification's 20 %.

On `synthetic.fit` and the 254 PRBS bits of `tx --seed 1` with jitter, the model eye is 81.1 mV by 0.850 UI (model, run folder build/model_core).

## 6. Tests

`make -C model test` builds and runs every test and ends with a line `N passed, N failed`. The unit tests check each measurement against a signal with a known answer, and a missing or garbled input must fail. The ngspice tests run the generated ladder and transmitter with `num_threads=1` and no transistors. Their limits and the results of the last run are listed in the table below.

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
| fit reader | the synthetic fit is read back, and 17 broken copies (a record missing, garbled, repeated or out of range, a cut file, an empty file) and a missing file are refused |
| code_from_enables | all 64 codes of the logic's decode and the four quadrant-change states, with 0101, a lone top enable and 17 enables refused |
| sent bits | no error over 8000 samples, phases one UI apart, another seed differs |
| threshold direction | input shorted, 1 mV noise: code 32 gives 50 % ones, code 33 0.13 % and code 31 99.87 % |
| slicer offset | 2 mV on up2 alone gives 2.3 % ones on phase 2 |
| forces and select | force_up and force_dn take their slicer, a free select alternates, no input signal acts as the short |
| DFE branch | h1 of 48 mV on h0 of 40 mV: no error at ±48 mV, errors when the branches are swapped or the DFE is off |
| transmit jitter | no error when off, and 1 ps before the bit's end random jitter alone and sinusoidal jitter alone lose the expected share of transitions within 15 % and 10 % |
| statistical eye, flat bit | 1.0 UI before jitter, opening 1 − 0.1406 − 0.05 − 0.0625 UI |
| statistical eye, noise | open at Q = 8, closed at Q = 6.7 |
| statistical eye, ISI | 20 mV of h2 on a 40 mV triangle gives 0.5 UI, and less with 1 mV noise, a flat h1 is removed and a sloped one leaves 0.571 UI |
| statistical eye, interpolator | an 8 ps step beside the centre code counts and one far from it does not, and a 4 ps sine INL gives 0.056 UI |
| model against its eye | on synthetic.fit without noise or jitter, 15 error-free code offsets (0.9375 UI) against a model eye of 0.900 UI, within one step |
| model eye | a flat bit gives 80 mV by 1.0 UI and a triangle with h2 40 mV by 0.5 UI, h1 of 15 mV removed or left in gives 80 or 50 mV, jitter narrows the eye, and a file without its jitter line or with another seed is refused |

The whole suite takes about 90 s of one core, most of it in the two 8.9 ns transmitter and channel runs. The link model's tests take about 4 s.
