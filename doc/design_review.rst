.. ============================================================================
.. design_review.rst   findings against the plan and their cover
.. ============================================================================

===========================
miyori-rx design review
===========================

1. Findings of the plan review
==============================

The plan was reviewed against the specification before any circuit was drawn.
Each finding below was shown with a failing case worked by hand, and the plan
was changed to the fix given. No requirement was eased. The last column names
the test or run that covers the finding, or says that the cover is not built
yet. Rows that are not built yet also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The four selects fed each other directly and formed a combinational
       ring. With PRBS-7's 1,0,1,0,0 and a sample between the thresholds,
       d[1] and d[3] changed while the demux took them (slow corner, 25 ps
       slicers, 15 ps selects).
     - high
     - A latch behind each select, transparent in the first half of its own
       phase clock, feeds the next select and the demux.
     - The PRBS rows of the lane bench at every corner, and the four-phase
       block bench ``benches/phases``, which prints the shortest steady
       window of each d[k] against the demux's capture edge.
   * - DR-2
     - Two CTLE stages at 0 dB DC gain put a main cursor of 250 to 360 mV at
       the slicers and long runs near 0.37 V, beyond the CML stages' linear
       range and beyond the 6-bit DAC's reach.
     - high
     - About -12 dB at DC ahead of CTLE 1 (a quarter tap of the
       termination), no CML node above 0.3 Vppd, h1 at most 30 mV and a
       threshold reach of at most 87 mV.
     - The rows threshold_reach, threshold_spare and h1_magnitude of the
       lane bench at every corner, the superposition error of a full-swing
       PRBS run of the front end that the model bench prints at every
       corner, and the agreement rows.
   * - DR-3
     - A multi-bit interpolator code change, or a step just after an output
       edge, could give a runt or extra edge on pi0 that div4 counts, so the
       logic's own clock could glitch.
     - high
     - Thermometer mixing, quadrant changes only on the zero-weight input,
       one input bit a step from the logic's flip-flops (the registers of
       the first lane were removed after LR-1 and LR-2), and clock
       uncertainty in the logic's timing.
     - The pi bench steps every code up and down with div4 running and
       sweeps the steps 7/8, 15/16 and 47/48 across the period, with the
       rows pi_edge_faults, pi_fall_period_min and _max and
       word_period_min and _max at every corner. The logic's stepper test
       checks every code-to-code move, and the logic bench counts the
       interpolator steps of more than one bit. The logic's SDC carries
       10 ps of clock uncertainty, which covers the 790 to 810 ps that the
       word_period rows allow, and the flow rows hold the routed logic to
       it at the slow and fast corners.
   * - DR-4
     - The 1e-12 opening did not close: 0.147 UI before noise, with the INL
       centring error and quantisation taken at nominal.
     - high
     - Eye width before jitter budgeted at 0.50 UI at the slow corner,
       quantisation at the largest step, a line for centring error, INL held
       near 3 ps.
     - The pi bench prints INL and the largest step at every corner, and
       the model bench takes both into the opening_1e12 row at every
       corner.
   * - DR-5
     - A 200-bit deck left no time to settle, and the operating point
       charged the coupling capacitors to a run of seven ones.
     - medium
     - A lead-in at zero differential and a deck length from the channel's
       delay, pulse span and demux latency (about 300 bits).
     - ``prbs_bits`` of at least 127 at every corner, and the transmitter
       test that its lead-in is at zero differential.
   * - DR-6
     - The model sampled at the clock edge while the StrongARM samples about
       one gate delay later.
     - medium
     - The slicer's aperture delay is measured at each corner and added to
       the sampling time.
     - The model bench measures each lane slicer's aperture delay in its
       trip-point run and the model adds it to the sampling time. The lane
       bench prints phase_offset_ps, the trained code's sampling instant
       against the transistor eye's centre, and agree_width judges the
       result.
   * - DR-7
     - With no input signal, or a trim plus h1 beyond code 63, training
       ended in done with no eye.
     - medium
     - Fail with a cause when no error-free window of a set width is found
       or a trim plus or minus h1 leaves codes 0 to 63.
     - Logic bench cases no_input_signal, trim_plus_h1_beyond_range and
       offset_above_dac_range and offset_below_dac_range.
   * - DR-8
     - Comparing vertical margins at the centre and two codes off never
       reached the bathtub's walls.
     - medium
     - Compare the centre height and the two walls on the interpolator's
       code grid.
     - agree_scan (lane.scan_error_pct) at every corner.
   * - DR-9
     - 800 mVppd read as an open-circuit swing halves the pad signal.
     - low
     - 800 mVppd launched into a matched 100 ohm load, 1.6 Vppd behind
       50 ohm a leg.
     - The transmitter test into 100 ohm in ``tests/channel``.

2. Cases of the second review
=============================

A second reading of the plan gave four more cases. Each was checked against
the design as it stands, and the table says where it was settled.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - resolution
     - covered by
   * - SR-1
     - Binary interpolator codes cross from the logic's clock into four
       5 GHz domains. A step from 31 to 32 changes six bits, so a register
       sampling within the skew can capture 0 or 63 and move its phase by
       about 100 ps.
     - Settled first by a Gray code and two registers on each
       interpolator's output, then replaced after LR-1 and LR-2. The logic
       now drives 16 enables and two selects from its own flip-flops and
       moves one of them a step, so no multi-bit code crosses a clock.
     - The logic's stepper test and the pi bench's swept steps (DR-3).
   * - SR-2
     - The opening at 1e-12 took its noise from .noise alone, without the
       StrongARM's own sampling noise (about 1.5 mV at its input), which
       would take the budgeted 0.19 UI to about 0.05 UI.
     - The slicer's input-referred noise is estimated at each corner from
       its integration phase and added to the front end's .noise in the
       model's noise and statistical eye.
     - The model bench prints noise_mv_rms and slicer_noise_mv_rms beside
       opening_ui at every corner.
   * - SR-3
     - A self-synchronising PRBS checker predicts zeros from zeros, so a
       vertical scan point above the eye reads as open.
     - The checker must count an error for every run of seven zeros, which
       PRBS-7 never contains, and the logic bench must scan past the eye's
       top.
     - The checker's module test (all zeros counts 16 errors a word) and
       the logic bench cases scan_above_eye and scan_all_zeros.
   * - SR-4
     - Data launched on clk_word's rising edge and captured by the logic on
       the same edge, later by its clock tree, loses words in a hold race
       that a single input delay hides.
     - The demux launches data on the falling edge of clk_word. The lane
       bench measures the launch delay of every data transition from that
       edge at each corner, and those figures become the SDC's input
       delays.
     - ``data_launch_min_ps`` and ``data_launch_max_ps`` of the lane bench,
       held to 10 ps and 300 ps by the rows data_launch_early and
       data_launch_late. The logic's SDC takes that window as its input
       delays on data[15:0] from clk_word's falling edge, and the flow rows
       time the routed logic against it.

3. Findings of the first lane's review
======================================

The first transistor lane was measured at tt and ss after it landed, and its
netlists, benches and measurements were read against the plan. Each finding
below was shown with a failing case and numbers, and the plan was changed to
the fix given. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LR-1
     - The interpolators' code registers were 494 of each interpolator's 672
       devices, 54 % of the lane, and the lane cost 7.9 CPU s a bit at tt.
     - high
     - The interpolator has no register. rx_logic decodes each code and
       drives 16 thermometer enables and two quadrant selects from its own
       flip-flops.
     - ``lane_cpu_s_per_bit`` of the lane bench at every corner, with the aim
       of 1 CPU s a bit on the pending list while unmet.
   * - LR-2
     - One register with a decode behind it rippled through 7, 15, 11 and 8
       mixer cells on the step 7 to 8 about 104 ps after ck0 rose at ss,
       during pi0's falling edge, which clocks div4.
     - high
     - Decoding in the logic, one input bit a step, and each quadrant select
       in a step of its own once its input's weight is zero.
     - The pi bench's swept steps 7/8, 15/16 and 47/48 at every corner, the
       logic's stepper test of every code-to-code move, and the logic
       bench's count of interpolator steps of more than one bit.
   * - LR-3
     - The pi bench printed edge_faults but no row judged it, so a dropped
       5 GHz cycle passed every interpolator row.
     - high
     - Project rows on edge_faults and on the periods of pi0's falling edge
       and of clk_word at every corner.
     - The rows pi_edge_faults, pi_fall_period_min and _max, and
       word_period_min and _max at every corner.
   * - LR-4
     - The DAC's trim common mode, fixed at 0.714 vdd, gave a 2.42 mV step
       at ff and 3.24 mV at ss.
     - high
     - The trim common mode follows the slicer input common mode through a
       replica of the CTLE 2 load, with rows on the step at every corner.
     - The rows dac_step_min and dac_step_max on the eight lane slicers at
       every corner, and threshold_reach and threshold_spare. The trim node
       sinks a mirrored tail current through a pull-up to vdd, and the
       design failures, notes 3.3 and 3.19, give the steps.
   * - LR-5
     - A 120 mV slicer offset clamped a code to 0 and the bench still exited
       0. The reach and h1 were printed and bound nothing.
     - medium
     - A clamped code fails its bench, and rows bind each slicer's reach and
       the size of h1.
     - The rows threshold_reach, threshold_spare and h1_magnitude at every
       corner. The lane bench fails on a code that the logic has to clamp,
       and training fails with cause 2 where a trim plus or minus h1 leaves
       the code range.
   * - LR-6
     - A 2 ps step cap halved a lane run, but bits and the slicer-input eye
       alone cannot show a moved clock edge, DFE latch or data launch.
     - medium
     - The 2 ps cap is taken only where whole lanes at tt and ss agree with
       1 ps runs on bits, eye, clock edges, data launch and energy.
     - The step-cap comparison runs at tt and ss, recorded in the design
       failures, note 5.8.
   * - LR-7
     - h1 at the slicer input is -4.5 mV at tt and +0.3 mV at ss, so the
       DFE removes almost nothing on this channel.
     - medium
     - None to the CTLE. The h1 search is signed and is also tested at
       +30 mV.
     - Logic bench cases h1_plus_30_mv and h1_minus_4p5_mv, and training on
       the fits of tt, ss and ff.
   * - LR-8
     - CTLE 2's input pair sits at the edge of triode at ss, below
       saturation for 71 % of a full-swing PRBS run.
     - medium
     - The superposition error of a full-swing run against the pulse
       response is printed at every corner, and the headroom is mended where
       it or a crossed corner shows a fault.
     - ``superposition_error_pct`` of the model bench at every corner, and
       the crossed-corner runs of the datasheet, section 9, which give
       17.1 % at ff with R and C at 1.15. That case stands in the pending
       list (crossed-ctle-headroom).
   * - LR-9
     - The phases bench drove 0.50 V and 32 mV at every corner, while the
       DFE chain is slowest at the slow corner's common mode with a few
       millivolts of overdrive.
     - medium
     - The phases bench runs at each corner's slicer common mode with a few
       millivolts of overdrive.
     - The phases bench at each corner's slicer common mode, rows
       ring_window and ring_decisions.
   * - LR-10
     - README figures came from a development run of an older deck, the CI
       wall-time sentence was stale, the unmet aims were not on the pending
       list and ``make phases`` called a missing script.
     - medium
     - Figures from the committed benches, each naming its run, the aims on
       the pending list while unmet, and the make target mended.
     - The README's results table, each figure naming its run, and the
       pending rows ci-wall-time and lane-cpu-aim.

4. Findings of the trained lane's review
========================================

The trained lane was measured after the logic, model, corners, flow and
faults landed. Its netlists were read, the link model's statistical eye was
recomputed from the committed fits, and the logic's sequencer and scan were
driven through cases that the logic bench did not hold. Each finding below
was shown with a failing case and numbers. No requirement was eased. The
slicer's noise budget of TL-2 is open and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - TL-1
     - The statistical eye took its span at 1e-12 from ISI and voltage noise
       and then subtracted 2 x 7.03 x 0.01 UI of random jitter, so two
       independent tails both sat at 1e-12. It also used the ideal h1 and
       0.7 x INL in place of the trained codes.
     - high
     - The jitter is convolved into the sampling time, the pulse is
       filtered by the slicer's window, each slicer's threshold comes from
       its trained DAC code, and each phase's trained code is measured
       against its own eye's centre. The stacked figure is printed beside
       the opening as opening_stacked_ui.
     - The model's tests statistical_eye_* and the opening row at every
       corner, met with 0.401, 0.152 and 0.426 UI in the CI run of commit
       391b8ba (design failures, note 2.9).
   * - TL-2
     - The opening was called out of reach after three slicer trials, none
       of which added capacitance to the integrating nodes. The slicer's
       noise estimate is 4.29, 5.32 and 3.15 mV at tt, ss and ff.
     - high
     - The second measurement (seeded transient noise,
       decisions fitted by probit) gives 6.58, 9.12 and 6.06 mV, because the
       latch adds about as much as the pair, and the larger figure feeds the
       fit. The slicer now has 4 fF on dp and dn and a core 3.5 times wider, 1.59,
       1.81 and 1.49 mV by the estimate and 2.63, 3.58 and 2.68 mV by the
       transient measurement, which still misses 2 mV
       (slicer-noise-budget in ``signoff/pending``).
     - The model and lane benches print both figures at every corner
       (design failures, notes 3.12 and 3.13), and the opening row is met
       at every corner.
   * - TL-3
     - A scan start refused outside done or hold kept the old error count
       and saturated flag, so a failed lane read open. With no input,
       training failed with cause 3 and seven points read 0 errors.
     - high
     - A refused start, or a point that a restart cuts short, loads
       SCAN_ERR with 65535 and sets saturated.
     - Logic bench cases scan_after_failed_training and
       scan_after_time_out, and the refused-scan checks of test_rx_regs and
       test_bringup.
   * - TL-4
     - A restart in the last words of an h1 count window left the window
       and its finish running into calibration, and two or three upper
       slicers took code 32.
     - medium
     - A restart or hold aborts the count window and drops a finish
       already on its way.
     - test_bringup's restarts at words 60 to 63 of an h1 window, which
       check the first calibration decision and the trims.
   * - TL-5
     - The step rows compared codes 16 and 48, which differ in bit 5 alone.
       A leg of R in place of 2R on bit 4 moved that step by -1.4 % and
       passed, while 31 to 32 stepped back 2.2 steps and 15 to 16 and 47 to
       48 jumped 7.1 steps (ideal loaded ladder).
     - medium
     - The dac bench takes trimp - trimn at all 64 codes from operating
       points and scales every step by each lane slicer's own trip gains,
       from trip searches at codes 0, 16, 48 and 63, because the gain falls
       by about 2 % towards the ends of the range. Rows bind the smallest
       and largest of the 63 steps from 0-1 to 62-63 at every corner.
     - The rows dac_code_step_min (1.5 mV) and dac_code_step_max (4.5 mV),
       the tests of ``miyori dac-steps`` on an ideal and a wrong bit-4
       ladder, and the planted fault ``dac_leg_value.patch``, now on bit 4,
       which gives -8.19 and 22.34 mV at tt (schematic,
       ``build/dacfix/fault_tt_2ps``).
   * - TL-6
     - WORDS_LOG2 accepted 0 to 15, but from 9 up training could not finish
       within the time-out, and at 15 calibration failed with cause 4.
     - low
     - Above WORDS_LOG2 6 the step timer advances once every
       2^(WORDS_LOG2-6) cycles, so every accepted length trains.
     - Logic bench case train_largest_count_length at WORDS_LOG2 15, done
       after 5,541,440 cycles (model).
   * - TL-7
     - The flow script measured each path from the launch clock pin, so the
       clock network's latency never entered the derate figure, and a
       derate limited to data left derate_pct at 5.000.
     - low
     - The derate figure also compares the launch and capture clock
       networks of derated and underated reports, each on the side that
       OpenSTA times it, and takes the least of clocks and data.
     - The flow_derate row, the project row cts_derate on the short bench
       flow_cts (stock flow to the built clock tree), the planted fault
       ``sdc_data_only_derate.patch`` (0.000 % against 5 %,
       ``build/flowfix/cts_fault``) and the parser tests in
       ``flow/test_flow.sh``.
   * - TL-8
     - The planted DAC leg is caught by a figure that the model bench
       measures on transistor trip runs, and no row that the model computes
       moves with it.
     - medium
     - Closed. The planted fault ``bias_gm_ratio.patch`` sizes the
       constant-gm bias's Ngm at twice Nref where four times is meant. The
       lane still trains on the model, and at ss h0 falls from 50.7 to
       34.9 mV and opening_1e12 to 0.136 UI against 0.15 (model bench on a
       copy with the patch applied, ``build/fault_bias_gm_ratio_ss``,
       commit 30b269a). The earlier fault ``slicer_cint_unit.patch``, the
       slicer's integrating capacitors in attofarads, took the opening to
       0.18 UI at ss at commit 6f028b2 and to 0.146 UI in the CI run of
       commit 6b21c0d, which caught both faults. The sign-off run reruns the
       model bench at every corner under both.
     - The fault entry in ``signoff/miyori.toml``. The DAC leg fault is
       caught by the dac bench's rows.

The plan's changes after that review, the noise budget and the statistical
eye, were read once more with the fits and the model run on copies. Each
finding below was checked and the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - TP-1
     - Capacitance alone to 2 mV at ss stretches the integration from about
       3.5 to 25 ps and puts the DFE window under 25 ps, under 10 ps with
       doubled wires.
     - high
     - 4 fF on each of dp and dn, sized from the DFE window at ss with
       doubled wires (29.7 ps), and the rest from a core 3.5 times wider.
     - The ring_window row at every corner and the doubled-wire phases runs
       of the slicer trials (design failures, note 3.13).
   * - TP-2
     - A one-fin precharge cannot reset a larger integrating node within
       half a clock.
     - high
     - The dp and dn precharge devices have 6 fins, about 27 ps on the node
       at ss, and the interpolator's output buffer has 6 and 15 fins for
       the slicers' clock load.
     - The slicer trials' clock-to-output runs and the pi bench with a
       14.5 fF load (design failures, notes 3.13 and 4.8).
   * - TP-3
     - A wider core alone needs about nine times and moves the DAC step.
     - high
     - The trim pair is scaled with the main pair, and the core is 3.5
       times wider with the capacitors of TP-1.
     - The DAC step rows dac_step_min, dac_step_max and the single-code
       rows of the dac bench at every corner.
   * - TP-4
     - The slicer's window weighted the front end's noise but not the
       pulse, so the opening read 0.045 to 0.055 UI high with a 25 ps
       window.
     - medium
     - The pulse is filtered by a box of the slicer's integration time,
       carried in the fit as ``integration_ps``.
     - The model test statistical_eye_slicer_window and the opening
       row.
   * - TP-5
     - The logic centres in codes, and at ss the trained code sat 4 to 5 ps
       before the worst phase's own centre, 0.17 to 0.20 UI of the opening.
     - medium
     - The opening is measured from each phase's own centre, and the
       interpolator's INL is 1.71, 1.99 and 2.87 ps at tt, ss and ff
       (design failures, notes 4.6 and 4.8).
     - The opening row at every corner and the pi bench's INL at every
       corner.

5. Findings of the opened lane's review
=======================================

The lane opened at 1e-12 was reviewed next: its front end, slicer,
statistical eye and training logic were read, the eye was recomputed from
the fits of a clean CI run, the slicer's noise was split by source in
transient, and the logic was run on seeded cases and on copies with each
repair reverted. Each finding is repaired and covered by the test or run
named, except the slicer's noise budget of OL-3, which stays in
``signoff/pending`` with its trials.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - OL-1
     - At ss the opening at 1e-12 was 0.152 UI against 0.15 with 3.58 mV
       of slicer noise, and 0.113 UI at that figure's upper standard
       error.
     - high
     - The signal was raised ahead of the noise (OL-2) and the slicer's
       gain raised (OL-3). The fit takes the slicer's transient figure
       plus one standard error. On that figure the opening is 0.439,
       0.392 and 0.439 UI at tt, ss and ff (0.096 UI at ss before), over
       the 0.30 UI design target. Eight seeds of the model at ss give
       0.358 UI on average, 0.041 UI of deviation and 0.285 UI at the
       least (design failures, notes 1.6 to 1.8 and 3.15 to 3.19).
     - The opening_1e12 row and the opening_target stretch row at every
       corner, and the seeded trainings at ss of ``make model-seeds``
       (datasheet, section 6.3).
   * - OL-2
     - About 98 % of the front end's noise at the slicer input arises
       after the termination's flat quarter tap, so the tap divides the
       signal and not the noise.
     - high
     - A 0.3 tap (35 + 15 ohm) and a constant-gm tail bias set against
       a resistor of the load's kind, with CTLE 2 narrowed so that the
       eye stays within the reach over the 32 seeds. The ss eye rose from
       about 63 to 81 mV, and ss with R and C at 0.85 trains (design
       failures, notes 1.6 to 1.8 and 9.4).
     - The lane's h0, eye, reach and superposition figures at every
       corner, the front end's noise split by source in the model bench,
       and the crossed corners of the datasheet, section 9.
   * - OL-3
     - The slicer's integration gain is 1.6 to 1.9, held down by the trim
       pair's current and a pair sized for a 0.40 V common mode.
     - high
     - An lvt input pair of 16 fins with an lvt trim pair of 8, a tail
       equal to the pair, an rvt latch nmos and 1.8 fF on dp and dn. The
       gain is 2.92, 2.57 and 3.06 at tt, ss and ff (1.6 to 1.9 before)
       and the noise 2.34, 2.64 and 2.17 mV rms, over the 2 mV budget
       after four trials, which stands in ``signoff/pending`` (design
       failures, notes 3.15 to 3.18).
     - integration_gain and the transient noise with its standard error
       in the model bench at every corner, and the slicer, phases,
       kickback and dac rows.
   * - OL-4
     - The slicer's noise estimate leaves out the output reset and latch
       terms, and CTLE 2's pair is in triode for 71 % of a full-swing run
       at ss.
     - medium
     - The transient figure is the slicer's, with 300 decisions for a
       standard error of about 8 %, and the estimate only places its
       levels. Both CTLE stages take lvt pairs, and CTLE 2's pair keeps
       at least 0.22 V of Vds at ss over the full-swing run, never in
       triode (design failures, notes 1.6 and 3.18).
     - ctle2_vds_min_v and ctle2_triode_pct of the model bench at every
       corner, and both noise figures in the datasheet, section 6.2.
   * - OL-5
     - A SCAN_CTRL write in the cycle after a restart was accepted, and
       training ended in done with two upper slicers at trim 32 and H1 at
       +1 against -1.5 steps.
     - medium
     - A scan starts only in hold, or in done with training idle, and a
       refused start reads 65535 errors and saturated (design failures,
       note 7.14).
     - The module test of bringup_seq that writes SCAN_CTRL in the cycle
       after a restart (``make logic-tests``).
   * - OL-6
     - On the present design's fits the logic bench missed
       h1_minus_4p5_mv, and seeded tt runs missed by more than one step
       in 17 of 220, split by one stray bit or rounded towards zero.
     - medium
     - A point with at most one wrong bit is clean, a half-step centre
       goes to the side with fewer errors, the bench judges H1 at the
       trained phase at every corner, and the fits are renewed from the
       model bench (design failures, notes 7.15 and 7.16).
     - The checker's module tests, the logic bench on the fits in
       ``tests/cases/link``, and its seeded miss count, printed as the
       stretch row h1_search_misses.
   * - OL-7
     - Fail cause 2 fired when the h1 window reached a code limit, no model
       test used a non-zero aperture, and the h1 setting moved h0 and h2
       with h1.
     - low
     - Cause 2 fires exactly when trim plus or minus h1 leaves codes 0 to
       63, the model has tests with a 7.7 ps aperture, and h1 is set flat
       over its own UI (design failures, notes 2.10, 2.11 and 7.17).
     - The logic bench case h1_plus_30_mv_up1_offset_minus_40_mv, the
       bringup_seq module tests at trim 46, and the model tests
       model_aperture_*, statistical_eye_aperture_* and
       model_set_h1_is_flat*.
   * - OL-8
     - The statistical eye convolved the transmit jitter only, while the
       receiver's clock path adds random jitter that the silent transient
       does not show.
     - medium
     - Seeded device noise in transient on two clk_rx and one
       interpolator gives the jitter at each corner, which the fit
       carries and the eye adds in power to the transmit random jitter.
       The interpolator's first output inverter, which set most of it,
       grew from 2 to 8 fins (design failures, notes 2.12 and 4.9).
     - The clock_jitter stretch row of the model bench at every corner,
       the unit tests of ``miyori jitter`` and the receiver jitter test
       of the statistical eye, and the opening row.

The plan's change after that review was read once more with DC sweeps of
the front end and slicer transients run on copies. Its three findings are
repaired with the margin work that they concern.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - OP-1
     - 1.5 times the signal needs a reach of 101.8 mV over the slicer
       bench's 32 seeds, against 85 mV.
     - high
     - The eye is held near 81 mV at tt and ss, and the lane bench takes
       the offsets before trim of the slicer bench's 32 seeds and judges
       the reach and spare over them with the lane's eight slicers.
     - The threshold_reach and threshold_spare rows, and the unit test
       threshold_reach_over_the_seeded_slicers.
   * - OP-2
     - An lvt input pair beside an slvt trim pair gives 3.83 mV a DAC
       step at ss, over 3.3 mV.
     - high
     - The trim pair is lvt like the input pair, at half its width, and
       the DAC's pull-ups (27k) set the trim common mode about 10 mV over
       the slicer input's (design failures, notes 3.18 and 3.19).
     - dac_step_min, dac_step_max and the code-step rows.
   * - OP-3
     - The plan gave the common modes swapped, and an lvt pair at 0.449 V
       took 45.5 ps from clock to output at ss against 37.4 ps.
     - medium
     - The common modes were corrected. The pair was sized at 0.449 V,
       and dp and dn carry 1.8 fF, which leaves 27.2 ps of window at ss
       with doubled wires (design failures, note 3.18).
     - ring_window at every corner and with doubled wires.

6. Findings of the margin change's review
=========================================

The design of commit 81623c8 was reviewed after its margin change. The
reviewer read the changed netlists, operating points and logic, and ran
operating-point, AC and start-up decks at the three corners and the four
crossings. The front end's gain spread over the seven conditions is closed
by a gain code that training sets (MR-1), so the review of the plan change
for that code (CP-1) is listed with it. Rows that stay open are in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - MR-1
     - The constant-gm bias holds Nref's gm times Rgm only from 0.68 to
       1.14, because gm rises as about I^0.3 at these densities, so the
       gain from the pads to the slicer at 10 GHz spreads 9.5 dB over the
       seven conditions, and at ss with R and C at 0.85 the model's
       opening is -0.07 UI. The datasheet said the bias holds the gain.
     - high
     - A three-bit gain code on the termination's tap, eight taps 1.5 dB
       apart from 0.159 to 0.534 of the pad voltage, each selected by one
       pmos that is also the isolation switch, and set by training from
       the eye (design failures, notes 9.9 and 9.11). The datasheet's
       description was corrected.
     - ``make crossings`` (datasheet, section 9) with the trained code,
       opening and reach at each crossing; the termination bench's tap
       steps at every code; the locked corners' rows.
   * - MR-2
     - At ss with R and C at 0.85 both CTLE tails are in triode, with
       vdsat 0.195 V against a Vds of 0.186 and 0.175 V.
     - medium
     - Tails at 4 uA a fin (70 and 140 fins), mirrored from a diode of
       their own density, with the loop at 12 uA a fin (design failures,
       note 9.10).
     - The model bench prints each tail's and pair's Vds less vdsat at
       every corner, and ``make crossings`` tabulates them.
   * - MR-3
     - The h1 search kept the outer count of an older span when a new
       best span ran to +31, so the half-step rounding could take the
       wrong side.
     - low
     - The count is cleared when a new best span starts.
     - The module test "h1 span ending at +31 after a shorter span"
       (``tb/test_bringup.sv``, part 4).
   * - MR-4
     - A slicer 8.5 mV beyond the DAC's range passed calibration as
       trained about 45 % of the time with 3 mV rms of noise.
     - low
     - Calibration ends in cause 1 unless the trip is seen inside the
       code range with counts on both sides of half.
     - Logic bench cases trip_1_step_above_range to
       trip_3_steps_below_range, six cases one to three steps beyond
       either end.
   * - MR-5
     - Comments in bias_gen, ctle_stage and the slicer's Cint line, and
       the datasheet's slicer common mode, carried figures of the earlier
       design.
     - low
     - Each figure was replaced by one from the run that measured it,
       named beside it.
     - Reading at the next review.
   * - MR-6
     - In the CI run of commit 81623c8 three locked rows held by less than
       1 % (the smallest single-code DAC step at ss, the margin scan's
       agreement at ff and the smallest DAC step at ss).
     - medium
     - The DAC and front end as in section 6.1, which gives each row's
       figure and what moved it; rows still under 3 % are in
       ``signoff/pending``.
     - The rows themselves, with 3 % of each limit to spare at every
       corner or a pending row with the figure.
   * - CP-1
     - With 2.5 dB steps two neighbouring codes gave 69.3 and 92.4 mV of
       eye, and stepping towards a target between them never ended.
     - high
     - Three bits of 1.5 dB over 10.5 dB. The search starts at code 0 and
       steps up until the eye passes GAIN_LIMIT, then goes back one, so it
       always ends, and it never wraps. The eye is compared by its height
       plus twice its centre's distance from zero, so a large h1 counts
       against the reach as well (design failures, note 9.12).
     - Logic bench cases gain_straddle, gain_no_code_opens (cause 5),
       gain_host_held and gain_restart_during_search, the corners' own
       codes (gain_tt, gain_ss, gain_ff), and threshold_reach at every
       corner and crossing on the trained code.

6.1 Margins on the rows of MR-6
-------------------------------

The rows that MR-6 named are listed below, in the CI run of commit 81623c8
that the review read and in the CI run of commit 66a20de, at the corner
where each is closest (schematic, and model for the agreement). The DAC's
ladder and bit drivers are those of design failures, note 3.19 in both
runs, and its trim sinks follow the CTLE tails' new density (note 3.25).
The three trials that centred its step over the corners were withdrawn
(notes 3.21, 3.22 and 3.26). The front end of notes 9.9 and 9.10 and the
gain code moved the slicer's input common mode and the eye, and with them
every row below.

================================== ======= ============ ============ ======= ==========
row                                limit   commit       commit       spare   state
                                           81623c8      66a20de
================================== ======= ============ ============ ======= ==========
smallest single-code DAC step      1.5     1.507 (ss)   1.559 (ss)   3.9 %   met
smallest DAC step                  2.7     2.756 (ss)   2.823 (tt)   4.6 %   met
largest DAC step                   3.3     3.259 (ff)   3.232 (ff)   2.1 %   pending
margin scan against the eye (%)    20      19.79 (ff)   14.76 (tt)   26 %    met
largest threshold reach (mV)       85      82.67 (tt)   80.58 (ff)   5.2 %   met
================================== ======= ============ ============ ======= ==========

The largest DAC step keeps 2.1 % and stands in ``signoff/pending`` as
dac-step-max-margin, after the three recorded trials on the trim sink,
whose drop sets the trim offset, the largest term of the step's spread
(design failures, notes 3.25 and 3.26).

The margin scan's worst error is now that of its vertical opening at the
eye's centre, 62.6 mV at tt and 70.5 mV at ff against transistor eyes of
73.5 and 82.3 mV, while its left and right walls lie within 3.1 to 8.2 %
of the transistor eye's (lane bench of the same run). With the gain code
the ff fit trains at code 4, and the ff scan's error fell from 19.79 to
14.25 %. The vertical shortfall, 10.8 mV at tt and 11.7 mV at ff, near
four DAC steps, was not split further by source.

In the same run every other row with a non-zero limit keeps at least 3 %
of it to spare at tt, ss and ff, except three that stand in
``signoff/pending``. The stacked opening, a stretch row, reads 0.148 UI
against 0.15 UI at ss (opening-stacked-ss). The lane's CPU time, an aim,
reads 2.16 s a bit at tt (lane-cpu-aim). The interpolator's period rows
keep 1.3 to 2.4 % for pi0's falling edge and 0.4 to 0.7 % for clk_word at
the three corners (pi-period-margin). Rows that count what their bench
runs, the bits compared, the seeds, the codes and periods of the
interpolator and the derate applied, equal their limits by construction.
