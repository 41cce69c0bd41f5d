# miyori-rx

miyori-rx is a 20 Gb/s NRZ receiver slice for the host side of an optical module, on the ASAP7 predictive FinFET models at 0.7 V ±5 % and 0 to 100 °C. One AC-coupled differential lane is terminated at the pads, equalised by two CML CTLE stages and sampled at quarter rate by four phases, each a loop-unrolled one-tap DFE of two StrongARM slicers whose thresholds come from their own 6-bit offset DACs. Four phase interpolators take the bench's 5 GHz quarter-rate clocks and set the sampling phases, and a divide-by-four and a demux hand 16 bits at 1.25 GHz to the logic. The circuits are hand-written ngspice subcircuits, and the channel, transmitter and measurements are a C++17 program.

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

The termination taps each 50 Ω leg at a quarter of its length, so CTLE 1 sees −12 dB at every frequency and no CML node carries more than 0.3 Vppd. The interpolator codes arrive as a cyclic Gray code and pass two registers clocked from the interpolator's own output. The demux launches data[15:0] on the falling edge of clk_word. rx_logic is not built yet.

## 2. Results

The table below lists the figures of the lane bench and the block benches. Every figure is from the schematic (ngspice on the hand-written netlists with estimated wire loads), unless the source column says model. No figure comes from an extracted layout, because there is no layout.

| figure | value | corner | source and run |
|---|---|---|---|
| PRBS-7 bits compared, errors | 127, 0 | tt | schematic, lane bench `benches/lane.sh` (development run `build/me/lane_tt`) |
| eye height at the slicer inputs, h1 applied per branch | 84.7 mV | tt | schematic, same run |
| eye width at the slicer inputs | 0.83 UI | tt | schematic, same run |
| energy of the analog lane, clock buffers and 50 µA reference included | 0.101 pJ/bit (2.84 mA) | tt | schematic, same run |
| main cursor h0, first post-cursor h1 | 50.7 mV, −4.4 mV | tt | schematic, pulse run of the same bench |
| h0, h1 | 44.5 mV, −3.5 mV | ff | schematic, pulse run of the lane bench (development run `build/me/lane_ff`) |
| largest threshold reach of the eight slicers | 58.7 mV | tt | schematic, lane bench (`build/me/lane_tt`) |
| data[15:0] launch after clk_word falls | 28.5 to 31.4 ps | tt | schematic, same run |
| interpolator monotonic steps, periods, INL | 64, 1, 3.13 ps | ss | schematic, pi bench (`signoff sim signoff/miyori.toml pi --corner ss`) |
| interpolator INL | 3.53 ps, 5.87 ps | tt, ff | schematic, pi bench (development runs `build/clock_dev/ph_tt`, `ph_ff`) |
| slicer offset before trim, residual after calibration, 32 seeds | 35.5 mV, 3.19 mV | tt | schematic, slicer bench (development run `build/phase_dev/off32_tt`, an earlier seed set) |
| shortest steady window of d[k] at its demux capture edge, wrong decisions | 52.3 ps, 0 | ss | schematic, four-phase bench `benches/phases/phases.sh` (development run `build/phase_dev/final_phases_ss`) |
| channel loss at 10 GHz | 14.0 dB | none | model, `miyori channel` |

Every row of the specification at every corner, the slow corner's eye among them, is printed by the whole sign-off run (`make test`), and `build/signoff/miyori/spec/table.md` holds its table. The link model, the logic and its flow are not built yet, so the rows of the opening at 1e-12, the training time, the model agreement and the logic stand in `signoff/pending`.

The lane bench compares 127 consecutive PRBS-7 bits after settling. ngspice's devices are silent in transient, so a run of 127 bits shows that the lane recovers the pattern, not a bit error rate. The full list of rows that are not met or not built is `signoff/pending`, which CI prints.

Two plots are kept in `doc/plots`. `channel_loss.png` is |SDD21| of the project channel (model, `miyori channel`), and `eye.png` is the slicer-input eye with h1 applied per branch, with its opening against sampling delay, from the lane bench at tt (schematic, development run `build/me/lane_tt`). `doc/plots/run.sh` regenerates both.

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine, to judge its figures. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing row on the pending list and is not signed off.

| command | what it does |
|---|---|
| `make lane` | builds the tools and runs the lane bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | builds everything, runs every unit test, runs `signoff run signoff/miyori.toml` at every corner and prints the pending list |

Both commands install the Debian packages that they use (`.ci/deps.sh`). ngspice 45, the ASAP7 models under `$PDK_ROOT` and `signoff` come with the machine image and are checked, not installed. `make plots` regenerates the two plots in `doc/plots` with gnuplot, and `make sweeps` the gm/ID and delay tables in `doc/tables`. CI runs `bash .ci/run`, which calls `make test`.

## 4. Codes of the lane bench

The logic that trains the codes is not built yet, so the lane bench derives every code from its own block runs at the same corner, and no code is typed in by hand.

| code | source |
|---|---|
| interpolator codes | the pulse response of the lane at the slicer input gives the time of the peak, the phase curve of the interpolator (`benches/clock/phase.sh`) and the slicer's aperture delay give the code that puts phase 0's sample there, and phase k takes that code plus 16k |
| threshold codes | h1 is read one UI after the pulse peak, each slicer's offset and DAC step are measured with its own mismatch seed at the lane's common mode (`benches/slicer/trip.sh`), and each code puts its slicer's threshold at +h1 or −h1 |

`benches/lane/lanetool.cpp` holds this arithmetic and its tests.

## 5. Simulation cost

The lane bench simulates 228 bits (a 12-bit lead-in and 216 PRBS-7 bits) of the whole transistor lane in one ngspice run with KLU and a 1 ps maximum step, and prints `lane_cpu_s` and `lane_cpu_s_per_bit`. A development run of 212 bits at tt took 1813 s of wall time (8.6 s a bit) on a machine whose cores were shared with other simulations, against the aim of 1 CPU second a bit. The four interpolators, with 672 devices each, are most of the cost. Before that run the block runs take about 15 minutes a corner, and the corners run in parallel.

`.ci/run` prints its wall time as `ci_wall_s`. The last whole sign-off run before this text was stopped part-way, so no CI wall time is recorded here yet, against the aim of 30 minutes.

## 6. Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, leaf cells and the levels rx_phase, demux and rx_lane |
| `benches/` | the lane bench (`lane.sh`), block benches, sizing sweeps and their tools |
| `model/` | the C++17 link tools: channel, transmitter and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, sizing tables and plots |
| `tests/` | unit tests, ngspice tests of the channel and transmitter, and test inputs |

The locked files (`signoff/miyori.limits.toml`, `spice/wires_single.sp` and `spice/wires_double.sp`) are equal copies of the project's locks and are never edited.
