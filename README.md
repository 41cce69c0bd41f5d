# miyori-rx

miyori-rx is a 20 Gb/s NRZ receiver slice for the host side of an optical module, on the ASAP7 predictive FinFET models at 0.7 V ±5 % and 0 to 100 °C. One AC-coupled differential lane is terminated at the pads, equalised by two CML CTLE stages and sampled at quarter rate by four phases, each a loop-unrolled one-tap DFE of two StrongARM slicers whose thresholds come from their own 6-bit offset DACs. Four phase interpolators take the bench's 5 GHz quarter-rate clocks and set the sampling phases, and a divide-by-four and a demux hand 16 bits at 1.25 GHz to rx_logic. The logic completes 32-bit words, checks PRBS-7, calibrates the slicers, finds h1 and centres the phase by itself after reset. The circuits are hand-written ngspice subcircuits, the logic is SystemVerilog, and the channel, transmitter, link model and measurements are C++17.

## 1. Block diagram

```
          rx_term          ctle_stage x2            rx_phase x4 (k = 0..3)
 inp ──►┐ 50 Ω/leg  ┌──┐   ┌──────┐ ┌──────┐    ┌─► slicer +h1 ◄─ offset_dac ─┐
        ├─ vcm      │sw├──►│CTLE 1├►│CTLE 2├──┬─┤                             ├─► dfe_select ─► latch ─► d[k]
 inn ──►┘ 150 fF    └──┘   └──────┘ └──────┘  │ └─► slicer −h1 ◄─ offset_dac ─┘          ▲ d[k−1]
          cal_short ─┘                        └─► (the other three phases)
 ck0 ck90 ck180 ck270 ─► clk_rx x4 ─► pi x4 ─► clocks of phase k
                                      pi0 ─► div4 ─► clk_word 1.25 GHz
 d[0..3] ─► demux (retime, 1:4) ─► data[15:0] @ 1.25 GHz ─► rx_logic ─► word[31:0] @ 625 MHz
```

The termination taps each 50 Ω leg at a quarter of its length, so CTLE 1 sees −12 dB at every frequency and no CML node carries more than 0.3 Vppd. Each interpolator mixes two quadrant clocks in 16 unit cells and holds no register. rx_logic drives its 16 thermometer enables and two quadrant selects from flip-flops and moves one of them a clk_word cycle, and a select changes only while its input carries no weight. The demux launches data[15:0] on the falling edge of clk_word.

## 2. Results

The table below lists the figures of the committed benches. Schematic figures come from ngspice on the hand-written netlists with estimated wire loads, and model figures from the link model on the fit that the model bench made at the same corner. No figure comes from an extracted layout, because there is no layout. Each run named `build/me/lane_X` is `signoff sim signoff/miyori.toml lane --corner X` on the committed lane bench, and its model figures are those that the same run printed with a `model_` prefix.

The figures are listed in the table below.

| figure | tt | ss | ff | source and run |
|---|---|---|---|---|
| PRBS-7 bits compared, errors | 127, 0 | 127, 0 | 127, 0 | schematic, lane bench, `build/me/lane_tt`, `lane_ss`, `lane_ff` |
| eye height at the slicer inputs, trained h1 applied per branch | 81.0 mV | 66.5 mV | 72.7 mV | schematic, same runs |
| eye width at the slicer inputs | 0.83 UI | 0.81 UI | 0.83 UI | schematic, same runs |
| energy of the analog lane, clock buffers and 50 µA reference included | 0.103 pJ/bit | 0.088 pJ/bit | 0.116 pJ/bit | schematic, same runs |
| main cursor h0, first post-cursor h1 | 50.7, −4.2 mV | 45.1, −1.7 mV | 42.8, −3.5 mV | schematic, pulse runs of the same benches |
| largest threshold reach, least DAC spare | 65.7, 23.1 mV | 56.2, 43.8 mV | 60.8, 14.2 mV | schematic, same runs |
| data[15:0] launch after clk_word falls | 28.6 to 31.2 ps | 38.2 to 41.3 ps | 22.5 to 24.9 ps | schematic, same runs |
| superposition error of a full-swing PRBS run, share of h0 | 4.5 % | 4.7 % | 3.1 % | schematic, same runs |
| noise at the slicer input, front end and slicer estimate | 2.42, 4.26 mV rms | 2.21, 5.48 mV rms | 2.43, 3.30 mV rms | schematic, same runs |
| training time from the release of rst_n | 11.6 µs | 11.6 µs | 11.2 µs | model, same runs |
| horizontal opening at 1e-12, interpolator quantisation included | 0.070 UI | −0.328 UI | 0.136 UI | model estimate, same runs, with 4.9, 5.9 and 4.1 mV rms of noise and the specification's transmit jitter |
| model eye height, error against the transistors | 79.6 mV, 1.8 % | 67.0 mV, 0.8 % | 71.3 mV, 2.0 % | model, same runs |
| model eye width, error against the transistors | 0.78 UI, 6.0 % | 0.80 UI, 1.2 % | 0.83 UI, 0.0 % | model, same runs |
| margin scan against the transistor eye, worst of three phases | 5.7 % | 7.7 % | 6.5 % | model and schematic, same runs |
| trained phase against the transistor eye's centre | +0.1 ps | −3.4 ps | −0.1 ps | model and schematic, same runs |
| interpolator monotonic steps, periods, INL | 64, 1, 1.91 ps | 64, 1, 3.82 ps | 64, 1, 3.70 ps | schematic, pi bench, `build/pi/so_tt5`, `so_ss4`, `so_ff4` |
| interpolator edge faults, pi0 falling-edge period | 0, 195.0 to 204.8 ps | 0, 192.6 to 207.3 ps | 0, 194.7 to 205.5 ps | schematic, same pi runs |
| shortest steady window of d[k] at its demux capture edge, wrong decisions | 58.5 ps, 0 | 45.8 ps, 0 | 61.0 ps, 0 | schematic, phases bench at the corner's slicer common mode, `build/bench/phases5_tt`, `_ss`, `_ff` |
| slicer residual offset after calibration, 32 seeds | 3.06 mV | 2.56 mV | 4.06 mV | schematic, slicer bench in the CI run of the previous landing (commit d87caaa), whose slicer, DAC and bench are unchanged |
| channel loss at 10 GHz | 14.0 dB | | | model, `miyori channel` |

The logic bench runs 13 cases around the model on the three fits above (`tests/cases/link`), and 12 pass. The miss is the h1 search at +30 mV, 3.1 mV short against one DAC step, which stands in `signoff/pending`. The Icarus reset test finds no unknown output after reset.

The lane bench compares 127 consecutive PRBS-7 bits after settling. ngspice's devices are silent in transient, so a run of 127 bits shows that the lane recovers the pattern, not a bit error rate. The opening at 1e-12 is an estimate of the model, which assumes the specification's transmit jitter (0.01 UI rms random, 0.05 UI pp sinusoidal at 100 MHz) and the noise printed beside it, the front end's .noise at the slicer input plus an estimate of the slicer's own input-referred noise. Every row of the specification at every corner is printed by the whole sign-off run (`make test`), and `build/signoff/miyori/spec/table.md` holds its table. The list of rows that are not met or not built is `signoff/pending`, which CI prints.

The plots kept in `doc/plots` (channel loss, the eye at each corner, bathtub, two-dimensional eye and a training trace) are listed in the datasheet, section 11, and `make plots` writes them.

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine, to judge its figures. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing row on the pending list and is not signed off.

| command | what it does |
|---|---|
| `make lane` | builds the tools and runs the lane bench at the typical corner (`CORNER=ss` or `ff` for the others), into `build/lane/CORNER` |
| `make test` | builds everything, runs every unit test, runs `signoff run signoff/miyori.toml` at every corner and prints the pending list |

Both commands install the Debian packages that they use (`.ci/deps.sh`). ngspice 45, Verilator 5, Icarus Verilog 13, Yosys with read_slang, the ASAP7 models under `$PDK_ROOT` and `signoff` come with the machine image and are checked, not installed. Other targets are `make phases`, `make logic-bench` (the closed-loop logic bench), `make logic-reset` (the Icarus reset test), `make logic-lint`, `make logic-tests`, `make plots` and `make sweeps` (the gm/ID and delay tables in `doc/tables`). CI runs `bash .ci/run`, which calls `make test`.

## 4. rx_logic

rx_logic trains the lane by itself after the release of rst_n, in one clock domain on clk_word. Offset calibration shorts the CTLE input (cal_short) and binary-searches each slicer's code for equal ones and zeros, the four upper slicers under force_up and then the four lower under force_dn. A coarse phase scan follows, then a signed h1 search, a fine phase scan that centres the phase between the walls of its error-free window, and the h1 search again at the final phase. Every count waits for the interpolators to reach their codes and then counts PRBS-7 errors over 2^WORDS_LOG2 words. The checker counts an error for every run of seven zeros, so a stuck input never reads as open. Training ends in done only after both walls of the phase window and of the h1 window have been seen, so done always means an open eye. The worst case of the module tests (`make logic-tests`) takes 20,330 cycles (16.3 µs), and training on the corners' fits takes 11.2 to 11.6 µs (model).

Training ends with done, or with fail and a cause. The causes, the ports and the register map are given in the datasheet, sections 3 to 5.

## 5. Codes of the lane bench

The lane bench (`benches/lane.sh`) measures every block at its corner, writes the fit of the link model and trains rx_logic on the model with `miyori-link train`. The transistor lane then runs on the enables, selects and DAC codes that the logic drives at the end of training, as static levels. No code is typed in by hand. `benches/lane/README.md` describes the block runs and the figures.

## 6. Simulation cost

The lane bench simulates 228 bits (a 12-bit lead-in and 216 PRBS-7 bits) of the whole transistor lane in one ngspice run with KLU and a 1 ps maximum step, and prints `lane_cpu_s_per_bit`. The lane bench runs took 2.86, 3.05 and 3.34 CPU s a bit at tt, ss and ff (`build/me/lane_*`), and the whole bench 18 to 24 minutes of wall time a corner on three to five cores. A 2 ps step was tried and kept out, because it moved the ss eye height by 1.17 % against the 1 % allowed (design failures, note 5.8). `.ci/run` prints its wall time as `ci_wall_s`, and the aims of 30 minutes for CI and one CPU second a bit for the lane stand in `signoff/pending` while unmet.

## 7. Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, leaf cells and the levels rx_phase, demux and rx_lane |
| `benches/` | the model and lane bench (`lane.sh`), block benches, sizing sweeps and their shared script library (`lib/spice.sh`) |
| `rtl/` | rx_logic and its modules |
| `tb/` | the Icarus reset test, module tests, the closed-loop logic bench and `miyori-link` |
| `model/` | the C++17 link tools, the benches' measurements (`miyori` subcommands) and the link model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, wiring-sensitivity table, design review, design failures, sizing tables and plots |
| `tests/` | unit tests, ngspice tests of the channel and transmitter, and test inputs |

The locked files (`signoff/miyori.limits.toml`, `spice/wires_single.sp` and `spice/wires_double.sp`) are equal copies of the project's locks and are never edited.
