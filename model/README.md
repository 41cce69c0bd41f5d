# miyori link tools

## 1. Design

`miyori` is one C++17 program with a subcommand for each link tool: the project channel, the bench transmitter, and the measurements that the lane and model benches take from ngspice waveforms. `make -C model` builds `build/bin/miyori`, and `make -C model test` runs the unit tests and the ngspice tests of the channel ladder and the transmitter. Every subcommand exits with a non-zero status and a one-line message on a missing, wrong or garbled argument or file.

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

The PRBS-7 is x^7 + x^6 + 1, so bit n is b(n−6) XOR b(n−7). The generator's state holds the last seven bits with the newest in bit 0, and starts at 1 + (S mod 127). The pulse pattern sends one bit at +1 after the lead-in and zero differential after it, so its response is the pulse response p(t) of the ±1 bit model. The clock pattern is 1010.

Each bit boundary draws one Gaussian value, whether or not the data moves there. The values come from a Box-Muller transform on `std::mt19937_64` seeded with S, so a seed gives the same edges with every standard library. The random jitter is 0.01 UI rms, and the sinusoidal jitter is 0.05 UIpp at 100 MHz with zero phase at t = 0. `--no-jitter` removes both.

`FILE.bits` has one line a bit (index, value 0 or 1, centre time in seconds without jitter) after `#` comment lines that name the pattern, seed and PRBS state.

## 4. Measurements

`compare` settles at the first received window (24 bits by default) that appears anywhere in the sent list and skips the bits up to its end. It then compares the next `--count` received bits against every shift of the sent list and prints the fewest errors. A stream in which no window is found (stuck or inverted output) is compared from its first bit and counts about half its bits in error. Too few bits after settling is a failure.

`eye` samples the differential column at every sent bit after `--from`. It subtracts h1 when the previous sent bit is 1 and adds it when it is 0. The latency is found by correlating the samples with the sent bits on a 1 ps grid, taking the first peak above 80 % of the largest, because a periodic pattern correlates again one period later. The open region is found over two UI around that peak, and the eye is then scanned over one UI around the region's middle on a 0.5 ps grid. The opening at a phase is the lowest one minus the highest zero. The height is the largest opening, and the width is the longest circular run of open phases. `eye_centre_s` is the absolute time of the first compared sample at the centre of that run. `--dump` writes the traces and the opening curve for `doc/plots/eye.gp`.

`pulse` takes the baseline as the mean over the last 10 UI before `--t0`, clear of the start-up near time zero, and the peak on a 0.1 ps grid after `--t0`. h1 and h−1 are read one UI after and before the peak. A response whose largest excursion is negative is refused as a swapped pair.

`energy` averages the current column over [T, T2] by the trapezoid rule and adds the reference current at vdd. By default the column is the supply current, positive when the supply delivers power (for example `let isupply = -i(vdd)`). ngspice reports a source's current as flowing into its + node, so a raw `i(vdd)` column reads negative and needs `--current source`, which negates it. A mean supply current that is not positive is refused, because it means the column or the convention is wrong.

## 5. Tests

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

The whole suite takes about 90 s of one core, most of it in the two 8.9 ns transmitter and channel runs.
