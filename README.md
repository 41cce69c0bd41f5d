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

The termination string of each 50 Ω leg has eight taps 1.5 dB apart, from 0.159 to 0.534 of the pad swing, and the gain code that training sets on gsel0 to gsel7 picks the tap that CTLE 1 sees. The CTLE tails are biased by a constant-gm loop set against a resistor of the loads' kind, which does not hold the gain over the specification's ranges (9.5 dB of spread at 10 GHz in the design of commit 81623c8, design review finding MR-1, schematic), so the gain code takes up that spread. A start-up feeds the loop from the supply until its mirror conducts, sensed against a share of the 50 µA reference, and is then switched off. Each interpolator mixes two quadrant clocks in 16 unit cells and holds no register. rx_logic drives its 16 thermometer enables and two quadrant selects from flip-flops and moves one of them a clk_word cycle, and a select changes only while its input carries no weight. The demux launches data[15:0] on the falling edge of clk_word.

## 2. Results

The table below lists the main figures of the CI run of commit 66a20de (`.ci/run` in a fresh clone on eight cores, 3,350 s). Its 44 rows passed, five of its six planted faults were caught, and it ended in SIGNOFF OPEN because the sixth, slicer_cint_unit, stands in the pending list. Schematic figures come from ngspice on the hand-written netlists with estimated wire loads, and model figures from the link model on the fit that the model bench made at the same corner. No figure of the analog lane comes from an extracted layout, because the lane is not drawn. Only rx_logic is placed and routed, and its timing comes from the routed layout with extracted parasitics. The datasheet gives the energy by block, the crossed corners and the wiring sensitivity, some of them from earlier runs that it names.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| PRBS-7 bits compared, errors | 127, 0 | 127, 0 | 127, 0 | schematic, lane bench |
| gain code trained on the model | 3 | 3 | 4 | model, model bench |
| eye height at the slicer inputs, trained h1 applied per branch | 73.5 mV | 69.3 mV | 82.3 mV | schematic, lane bench |
| eye width at the slicer inputs | 0.85 UI | 0.85 UI | 0.87 UI | schematic, lane bench |
| energy of the analog lane, clock buffers and 50 µA reference included | 0.135 pJ/bit | 0.115 pJ/bit | 0.169 pJ/bit | schematic, lane bench |
| main cursor h0, first post-cursor h1, at the trained gain code | 43.4, −2.0 mV | 45.8, −0.7 mV | 39.4, −0.7 mV | schematic, pulse runs of the model bench |
| DAC step of the eight lane slicers | 2.82 to 3.13 mV | 2.85 to 3.16 mV | 2.89 to 3.23 mV | schematic, trip runs of the model bench |
| largest threshold reach over the 32 seeded slicers, least DAC spare | 77.4, 10.1 mV | 73.2, 15.1 mV | 80.6, 9.1 mV | schematic, lane bench |
| slicer integration gain | 2.92 | 2.55 | 3.06 | schematic, model bench, up0 |
| slicer noise, estimate and transient measurement | 1.60, 2.07 ± 0.16 mV | 1.86, 2.95 ± 0.24 mV | 1.45, 2.61 ± 0.22 mV | schematic, model bench, up0, 300 decisions |
| front-end noise at the slicer input | 1.66 mV | 1.59 mV | 1.70 mV | schematic, model bench |
| horizontal opening at 1e-12, trained codes, transmit and receiver jitter convolved | 0.448 UI | 0.319 UI | 0.423 UI | model estimate, model bench, with the noise and jitter of the datasheet, section 6.3; the stacked figure is 0.298 / 0.148 / 0.254 UI |
| receiver clock jitter at the slicer clock | 0.206 ± 0.019 ps | 0.435 ± 0.040 ps | 0.130 ± 0.012 ps | schematic, seeded device noise in transient, model bench |
| training time from the release of rst_n | 34.4 µs | 34.4 µs | 38.6 µs | model, model bench |
| superposition error, share of h0 | 2.10 % | 2.09 % | 1.79 % | schematic, model bench |
| CTLE 2 least Vds over a full-swing run | 223 mV | 229 mV | 218 mV | schematic, model bench |
| CTLE tails' Vds less vdsat, CTLE 1 and CTLE 2 | 110, 140 mV | 52, 54 mV | 153, 194 mV | schematic, model bench |
| model eye height and width, error against the transistors | 1.6 %, 0.0 % | 3.2 %, 2.4 % | 9.3 %, 9.2 % | model and schematic, lane bench |
| margin scan against the transistor eye, worst of three phases | 14.8 % | 0.8 % | 14.3 % | model and schematic, lane bench |
| slicer residual offset after calibration, 32 seeds | 1.56 mV | 1.56 mV | 1.56 mV | schematic, slicer bench |
| interpolator monotonic codes, INL | 64, 1.55 ps | 64, 1.23 ps | 64, 2.74 ps | schematic, pi bench |
| steady window of d[k] at its demux capture, wrong decisions | 55.3 ps, 0 | 39.7 ps, 0 | 61.0 ps, 0 | schematic, phases bench |
| slicer kickback at the input | 3.18 mV | 2.32 mV | 3.99 mV | schematic, kickback bench |
| channel loss at 10 GHz | 14.0 dB | | | model, `miyori channel` |

rx_logic goes through the stock OpenROAD flow on the asap7 platform (`make flow`, into `build/flow`). With 10 ps of clock uncertainty and a derate of 5 % early and late, the routed layout has 33 ps of setup and 39 ps of hold slack at the slow corner and 117 ps and 19 ps at the fast one, with extracted parasitics and no routing violation (CI run of commit 66a20de). The derate is measured on the clock networks as well as the data paths, and a second, shorter run of the flow to the built clock tree (`flow/run.sh --cts`) measures it before routing.

The logic bench runs 35 cases around the model on the fits that the model bench of the CI run of commit 66a20de wrote at each corner (equal to those of commit d3e878c but for their header), kept in `tests/cases/link` with their generator `refit.sh`, and on the gain fits of `tests/cases/link_gain`, and all 35 pass (model, CI run of commit 66a20de). Among them are scans of a lane whose training failed or timed out, training at the largest count length, each corner's fit with the slicer's noise at 0.1 mV, slicers whose trim plus h1 leaves the DAC's range (cause 2) or whose equal point lies beyond it (cause 1), the gain search at each corner's code, at a fit whose neighbouring codes straddle the limit, at a fit on which no code opens (cause 5), with a host-held code and with a restart during the search. Every training case judges H1 against the h1 at the trained phase. Over 880 seeded trainings at four settings of h1 on the tt fit and at the ss and ff fits' own h1, no run ends more than one DAC step from the h1 at the trained phase (aim 2 %). The Icarus reset test finds no unknown output after reset.

The sign-off run also plants six faults, each a patch under `tests/faults` that it applies to a copy of the project, and each must make a row fail that passes without it. The CI run of commit 66a20de caught five. The gain code now recovers the eye under slicer_cint_unit, which stands in `signoff/pending`. The figures below are those of that run's fault reruns at every corner where the bench has corners (schematic, model or routed layout).

| fault | patch | row that must fail | figure with the fault |
|---|---|---|---|
| bit 4's leg of the offset DAC's ladder is R where it must be 2R | `dac_leg_value.patch` | dac_code_step_min, a row of the dac bench | -8.33 to -8.62 mV against 1.5 mV at the three corners |
| the DFE select's two select inputs swapped | `dfe_select_swap.patch` | ring_decisions | 44 wrong decisions at each corner |
| the PRBS checker without its seven-zeros rule | `prbs_no_zero_rule.patch` | logic_failures | 10 cases miss |
| the logic's SDC derates data paths only, so both clock trees are timed underated | `sdc_data_only_derate.patch` | cts_derate, a row of the short flow bench to the clock tree | 0 % against 5 % (placed netlist with the clock tree built) |
| the constant-gm bias's Ngm at twice Nref where four times is meant | `bias_gm_ratio.patch` | opening_1e12, a row that the model computes from the model bench's fit | 0.272, 0.084 and -0.058 UI at tt, ss and ff against 0.15 UI, with h0 at 27.0, 29.9 and 27.4 mV at gain codes 5, 4 and 5 |
| the slicer's integrating capacitors written in attofarads, 1.8a for 1.8f | `slicer_cint_unit.patch` | opening_1e12 | not caught: 0.330, 0.186 and 0.364 UI at tt, ss and ff at gain codes 4, 4 and 5, with the slicer's noise at 3.86, 4.27 and 3.49 mV (pending) |

The lane bench compares 127 consecutive PRBS-7 bits after settling. ngspice's devices are silent in transient, so a run of 127 bits shows that the lane recovers the pattern, not a bit error rate. The opening at 1e-12 is an estimate of the model. Every row of the specification at every corner is printed by the whole sign-off run (`make test`), and `build/signoff/miyori/spec/table.md` holds its table. The list of rows that are not met or not built is `signoff/pending`, which CI prints.

The plots kept in `doc/plots` (channel loss, the eye at each corner, bathtub, two-dimensional eye and a training trace) are listed in the datasheet, section 11, and `make plots` writes them.

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine, to judge its figures. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing row on the pending list and is not signed off.

| command | what it does |
|---|---|
| `make lane` | builds the tools and runs the lane bench at the typical corner (`CORNER=ss` or `ff` for the others), into `build/lane/CORNER` |
| `make test` | builds everything, runs every unit test, runs `signoff run signoff/miyori.toml` at every corner and prints the pending list |
| `make wires-double` | reruns every row with wire loads doubled (`-D wires=double`) into `build/wires/double` and writes the table of movements against the last whole single run (`WIRES_SINGLE`, by default `build/signoff/miyori`) into `doc/wires_table.rst` through `make wires-table` |

Both commands install the Debian packages that they use (`.ci/deps.sh`). ngspice 45, Verilator 5, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, the ASAP7 models under `$PDK_ROOT` and `signoff` come with the machine image and are checked, not installed. Other targets are `make phases`, `make logic-bench` (the closed-loop logic bench), `make logic-reset` (the Icarus reset test), `make logic-lint`, `make logic-tests`, `make flow` (rx_logic through the OpenROAD flow, also run by the sign-off), `make flow-plot`, `make plots` and `make sweeps` (the gm/ID and delay tables in `doc/tables`). CI runs `bash .ci/run`, which calls `make test`.

## 4. rx_logic

rx_logic trains the lane by itself after the release of rst_n, in one clock domain on clk_word. Offset calibration shorts the CTLE input (cal_short) and binary-searches each slicer's code for equal ones and zeros, the four upper slicers under force_up and then the four lower under force_dn. A coarse phase scan at the middle gain code follows. The gain code (gain_sel[7:0], one-hot) then steps up from code 0 while the reach of the error-free window of an h1 sweep at the coarse phase, its length plus twice its centre's distance from zero, stays within GAIN_LIMIT, and goes back one once a reach passes it; a search that would end on a code with no open window fails with cause 2 when the DAC's range cut the windows, and with cause 5 otherwise. A code written to GAIN_CTRL can be held instead. A signed h1 search follows at that code, then a fine phase scan that centres the phase between the walls of its error-free window, and the h1 search again at the final phase. Every count waits for the interpolators to reach their codes and then counts PRBS-7 errors over 2^WORDS_LOG2 words. The checker counts an error for every run of seven zeros, so a stuck input never reads as open. Calibration keeps the nearer of the search's result and the code above it, and the h1 search counts a point with one wrong bit as clean, because the checker flags one wrong bit three times. h1 is set at the centre of the longest span of points that count fewer errors than words, held inside the error-free window. Training ends in done only after both walls of the phase window and of the h1 window have been seen, so done always means an open eye. The worst case of the module tests (`make logic-tests`) takes 63,193 cycles (50.6 µs) with three coarse attempts and all eight gain codes measured, and training on the fits of `tests/cases/link_gain` takes 30.1 to 42.9 µs (model, logic bench of the CI run of commit 66a20de).

Training ends with done, or with fail and a cause. The causes, the ports and the register map are given in the datasheet, sections 3 to 5.

## 5. Codes of the lane bench

The lane bench (`benches/lane.sh`) measures every block at its corner, writes the fit of the link model and trains rx_logic on the model with `miyori-link train`. The transistor lane then runs on the enables, selects and DAC codes that the logic drives at the end of training, as static levels. No code is typed in by hand. `benches/lane/README.md` describes the block runs and the figures.

## 6. Simulation cost

The lane bench simulates 228 bits (a 12-bit lead-in and 216 PRBS-7 bits) of the whole transistor lane in one ngspice run with KLU and a 1 ps maximum step, and prints `lane_cpu_s_per_bit`. The lane benches of the run in section 2 took 2.46, 2.38 and 2.55 CPU s a bit at tt, ss and ff, while the other benches shared the eight cores, and that run took 2,611 s in all with every bench inside half its time-out (datasheet, section 6.6). Those of the CI run of commit f7aa0bf took 4.25, 4.10 and 4.37 CPU s a bit with the same deck, and the whole run 3,899 s. A 2 ps step was tried and kept out, because it moved the ss eye height by 1.17 % against the 1 % allowed (design failures, note 5.8), and a 1.5 ps step moved the pulse's h1 by 0.5 mV (note 11.12). `.ci/run` prints its wall time as `ci_wall_s`, and the aims of 30 minutes for CI and one CPU second a bit for the lane stand in `signoff/pending` while unmet.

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
| `flow/` | the OpenROAD flow script of rx_logic, its configuration and timing constraints |
| `tests/` | unit tests, ngspice tests of the channel and transmitter, test inputs and the planted faults (`tests/faults`) |

The locked files (`signoff/miyori.limits.toml`, `spice/wires_single.sp` and `spice/wires_double.sp`) are equal copies of the project's locks and are never edited.
