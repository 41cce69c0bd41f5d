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
     - The lane bench prints h0, h1 and the reach of each of the eight
       slicers at every corner. The superposition check of a full-swing
       PRBS run and the agreement rows need the model bench, which is not
       built yet.
   * - DR-3
     - A multi-bit interpolator code change, or a step just after an output
       edge, could give a runt or extra edge on pi0 that div4 counts, so the
       logic's own clock could glitch.
     - high
     - Thermometer mixing, quadrant changes only on the zero-weight input,
       code registers clocked from the interpolator's own output, one step
       at a time, and one step of clock uncertainty in the logic's timing.
     - The pi block bench (``benches/clock/phase.sh``) steps the code up
       from 63 through 0 to 31 and down from 0 through 63 to 32 with div4
       running, and prints the count of extra or missing edges and the
       shortest clk_word period at every corner. Steps 16 to 15 and 47 to
       48 and stepped code skew are not covered yet, and the flow's clock
       uncertainty is not built yet.
   * - DR-4
     - The 1e-12 opening did not close: 0.147 UI before noise, with the INL
       centring error and quantisation taken at nominal.
     - high
     - Eye width before jitter budgeted at 0.50 UI at the slow corner,
       quantisation at the largest step, a line for centring error, INL held
       near 3 ps.
     - The pi bench prints INL and the largest step at every corner. The
       opening_1e12 row needs the model bench, which is not built yet.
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
     - The lane bench measures it in its trip-point run and uses it to place
       the interpolator code. The agreement rows need the model bench.
   * - DR-7
     - With no input signal, or a trim plus h1 beyond code 63, training
       ended in done with no eye.
     - medium
     - Fail with a cause when no error-free window of a set width is found
       or a trim plus or minus h1 leaves codes 0 to 63.
     - Logic bench cases. The logic is not built yet.
   * - DR-8
     - Comparing vertical margins at the centre and two codes off never
       reached the bathtub's walls.
     - medium
     - Compare the centre height and the two walls on the interpolator's
       code grid.
     - agree_scan at every corner, not built yet.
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
     - The codes arrive as a cyclic 6-bit Gray code and pass two registers
       clocked from the interpolator's own output before they are decoded,
       so each register sees only the old or the new code.
     - The pi block bench with stepped code skew, not built yet.
   * - SR-2
     - The opening at 1e-12 took its noise from .noise alone, without the
       StrongARM's own sampling noise (about 1.5 mV at its input), which
       would take the budgeted 0.19 UI to about 0.05 UI.
     - The slicer's input-referred noise is to be estimated at each corner
       in the slicer bench and added to the model's noise, statistical eye
       and budget.
     - The model and slicer benches, not built yet.
   * - SR-3
     - A self-synchronising PRBS checker predicts zeros from zeros, so a
       vertical scan point above the eye reads as open.
     - The checker must count an error for every run of seven zeros, which
       PRBS-7 never contains, and the logic bench must scan past the eye's
       top.
     - Logic bench, not built yet.
   * - SR-4
     - Data launched on clk_word's rising edge and captured by the logic on
       the same edge, later by its clock tree, loses words in a hold race
       that a single input delay hides.
     - The demux launches data on the falling edge of clk_word. The lane
       bench measures the launch delay of every data transition from that
       edge at each corner, and those figures become the SDC's input
       delays.
     - ``data_launch_min_ps`` and ``data_launch_max_ps`` of the lane bench.
       The SDC is not built yet.
