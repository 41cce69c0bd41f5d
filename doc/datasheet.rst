.. ============================================================================
.. datasheet.rst   miyori-rx receiver slice datasheet
.. ============================================================================

=======================
miyori-rx datasheet
=======================

1. Description
==============

miyori-rx is a 20 Gb/s NRZ receiver slice for the host-facing electrical
side of an optical module. It takes one AC-coupled differential lane from
the host across a board trace and an edge connector, and hands 32-bit words
at 625 MHz to the module's retimer core. It is a pre-layout design on the
ASAP7 predictive FinFET models at 0.7 V.

The pads are terminated by 50 ohm a leg. Each leg is a resistor string with
eight taps 1.5 dB apart, from 0.159 to 0.534 of the pad swing, and the
gain code that training sets selects one tap for CTLE 1 (section 4.2). Two
source-degenerated CML CTLE stages equalise the channel. Their tails are
biased by a constant-gm loop set against a resistor of the loads' kind. The
loop does not hold the gain over the specification's ranges, because gm
rises as about the 0.3 power of the current at these densities. In the
design of commit 81623c8 Nref's gm times Rgm ran from 0.68 to 1.14 and the
gain from the pads to the slicer at 10 GHz spread by 9.5 dB over the
corners and their crossings (design review, finding MR-1, schematic), and
the gain code takes up that spread. A start-up feeds the loop from the supply until
its mirror conducts, sensed against a share of the 50 uA reference, and is
then switched off. Four sampling phases at 5 GHz each hold two
StrongARM slicers, whose thresholds of +h1 and -h1 come from their own 6-bit
offset DACs, and a 2:1 select driven by the previous phase's decision (a
loop-unrolled one-tap DFE). Four phase interpolators take the quarter-rate
clocks of the host and place the sampling phases in 64 codes a 200 ps
period. A divide-by-four from the first phase and a demux retime the four
decisions into 16 bits at 1.25 GHz, and rx_logic completes the 32-bit word.

rx_logic trains the lane by itself after reset. It calibrates every slicer's
offset with the inputs shorted, sets the front end's gain code from the
eye's height, finds h1, centres the sampling phase from its own margin scan
and holds the results in a small register block. The same PRBS-7 checker and
code steps give a bathtub and a two-dimensional eye on request.

Every figure of the analog lane in this datasheet comes from the schematic
(ngspice on the hand-written netlists with estimated wire loads of 0.15 fF a
net) or from the link model, and each names the run that made it. The lane
is not drawn, so none of its figures comes from an extracted layout. Only
rx_logic is placed and routed, and its timing (section 6.4) comes from the
routed layout with extracted parasitics. A transistor run of 127 bits shows
that the lane recovers the pattern, not an error rate, and every error rate
below is a model estimate.

2. Operating conditions
=======================

The design is signed off at the three corners below. Resistors and
capacitors are ideal values scaled by rscale and cscale, and every local net
carries 0.15 fF to ground. Each slicer's input pair carries a fixed-seed
threshold offset of 10 mV sigma.

====== ======= ======= ====== ====== ============================
corner process supply  temp   R, C   role
====== ======= ======= ====== ====== ============================
tt     typical 0.700 V 25 C   1.00   typical
ss     slow    0.665 V 100 C  1.15   slow (hot is slower on ASAP7)
ff     fast    0.735 V 0 C    0.85   fast
====== ======= ======= ====== ====== ============================

The crossed corners of section 9 are run outside sign-off.

The far end is a bench transmitter of 800 mVppd behind 50 ohm a leg with
12 ps edges and 150 fF of pad, 0.01 UI rms random and 0.05 UI peak-to-peak
sinusoidal jitter at 100 MHz. The channel is the project's own coupled
stripline with skin and dielectric loss and a connector step, 14.0 dB at
10 GHz (model, ``miyori channel``). No compliance with a standard is
claimed.

3. Ports
========

3.1 Analog lane (rx_lane)
-------------------------

The transistor lane is the subcircuit ``rx_lane`` of ``spice/rx_lane.sp``.
Its ports are listed below.

=============================== ====== ================================================
port                            dir    function
=============================== ====== ================================================
inp, inn                        in     lane pads, AC-coupled at the far end
ck0, ck90, ck180, ck270         in     quarter-rate clocks, 5 GHz, 90 degrees apart
ibias                           in     50 uA bias reference, into the pin
cal_short                       in     shorts the CTLE input to its common mode
gsel0 .. gsel7                  in     gain code, one-hot, selects the termination's tap
force_up, force_dn              in     force every select to its upper or lower slicer
pi0_en0 .. pi3_en15             in     thermometer enables of the four interpolators
pi0_qi .. pi3_qq                in     quadrant selects of the four interpolators
up0_0 .. up3_5, dn0_0 .. dn3_5  in     offset-binary codes of the eight threshold DACs
data0 .. data15                 out    decisions, launched on the fall of clk_word
clk_word                        out    1.25 GHz word clock, pi0 divided by four
vdd                             supply front end (bias, termination, CTLE stages)
vdd_clock                       supply clock receivers and interpolators
vdd_dfe                         supply slicers, DACs, selects and latches
vdd_word                        supply divider and demux
vss                             ground
=============================== ====== ================================================

3.2 Logic (rx_logic)
--------------------

rx_logic runs in one clock domain on clk_word. Its ports are listed below.

=============================================== ====== ===============================================
port                                            dir    function
=============================================== ====== ===============================================
clk_word                                        in     word clock of the lane
rst_n                                           in     asynchronous reset, active low
data[15:0]                                      in     the lane's decisions
reg_addr[5:0], reg_wdata[7:0], reg_we           in     register write port
reg_rdata[7:0]                                  out    register read data
cal_short, force_up, force_dn                   out    calibration controls of the lane
pi_en0[15:0] .. pi_en3[15:0], pi_qi, pi_qq      out    interpolator enables and quadrant selects
dac_up0[5:0] .. dac_up3, dac_dn0 .. dac_dn3     out    threshold DAC codes
gain_sel[7:0]                                   out    front end's gain code, one-hot from a flip-flop, code 3 in reset
word[31:0], word_clk                            out    received word at 625 MHz
done, fail                                      out    training result
=============================================== ====== ===============================================

4. Operation
============

4.1 Training
------------

After the release of rst_n, rx_logic shorts the CTLE input (cal_short) and
binary-searches each slicer's code for equal ones and zeros, the four upper
slicers under force_up and then the four lower under force_dn. A last count
one code above the search's result keeps whichever code lies nearer equal
ones and zeros, and a tie keeps the lower code. A coarse phase scan follows,
then a signed h1 search, a fine phase scan that centres the phase between
the walls of its error-free window, and the h1 search again at the final
phase. The gain code is set between the coarse phase scan and the h1 search
(section 4.2). Every count waits for the interpolators to reach their codes
and then counts PRBS-7 errors over 2^WORDS_LOG2 words. The checker counts an
error for every run of seven zeros, so a stuck input never reads as open. A
slicer's calibration is accepted only when its counts fell on both sides of
half inside codes 0 to 63, so a slicer just beyond either end of the DAC
ends in cause 1 rather than passing on its noise.

The h1 search runs from -31 to +31 DAC steps, and a slicer whose trim plus
or minus h would leave codes 0 to 63 holds code 0 or 63 at that point. The
checker flags one wrong bit three times, or eight times for PRBS-7's lone
one, so it also counts wrong bits once each, and an h1 point with at most
one wrong bit counts as error-free. The search also keeps the longest span
of points that count fewer errors than words, whose walls lie where most
patterns already fail, and h1 is that span's centre, held inside the
error-free window. A centre that falls half way between two codes goes to
the side whose outer point counted fewer errors, and a tie goes away from
zero. A new longest span starts with no outer count above it, so an older
span's count never decides the half step. The code range of fail cause 2 is
checked a cycle later, on the registered centre. Training ends in done only
after both walls of the phase window and of the h1 window have been seen, so
done always means an open eye. Every step has its own time-out, and the gain
search starts it afresh at every code. Its unit grows with the count length
above WORDS_LOG2 = 6, so every length that WORDS_LOG2 accepts (2^0 to 2^15
words) trains within the reset time-out. A restart or a hold aborts a count
window in progress, so the next count starts afresh.

Training ends with fail and a cause in the cases listed below.

===== ================================================================= ===================
cause meaning                                                           index
===== ================================================================= ===================
1     a slicer never trips, its counts not seen on both sides of half   slicer
      inside codes 0 to 63
2     trim + h1 of an upper slicer or trim - h1 of a lower slicer       the slicer furthest
      leaves codes 0 to 63, at the h1 search or at the gain search's    outside
      last measured code when no code below it opened
3     no error-free window of MIN_WIDTH codes, or no h1 window with a   step 3, 4 or 5
      wall on each side between -31 and +31 steps
4     the step's time-out (TIMEOUT units, see section 5) expired        step
5     the gain code that the search ends on has no h1 window of         gain code
      MIN_WIDTH steps, and no window's centre lies beyond the codes
===== ================================================================= ===================

4.2 Gain code
-------------

The termination's tap sets the front end's gain in eight codes 1.5 dB
apart, and rx_logic drives it one-hot on gain_sel from a flip-flop. Reset
and every restart select the middle code 3, at which calibration and the
coarse phase scan run. The tap lies ahead of cal_short's switch, so a code
leaves the calibrated offsets as they were and no recalibration follows.

At the coarse phase, the search sweeps h1 from -31 to +31 steps, first at
code 0, and takes the error-free window's length as the eye's height
(GAIN_HEIGHT0-7) and its reach, 2 max(hi, -lo) + 1 for a window from lo to
hi, as the figure that it compares with GAIN_LIMIT. The reach is the
window's length plus twice its centre's distance from zero, so it bounds
the far threshold, |h1| plus half the eye, and not the height alone
(design failures, note 9.12). The code steps up by one while the reach is
at most GAIN_LIMIT, and once a reach passes it the code goes back one and
the search ends, so it always ends and never leaves codes 0 to 7 or wraps.
Code 0 is kept when its reach already passes the limit, and code 7 when its
reach is still within it. A window that reaches an end of the sweep reads
63 and passes every limit. The reach is odd, so an even limit acts as the
odd one below it, and the reset value of 24 keeps every window whose far
edge lies within 11 steps of zero (design failures, note 7.29). The h1
search then runs at the chosen code. When the search would end on a code
that found no open window, training ends in fail: with cause 2 when the
window of the code measured last has its centre beyond a slicer's codes,
because the DAC's range then cut the windows below it, and with cause 5
otherwise (design failures, note 7.30). With GAIN_CTRL bit 3 set,
the code in bits 2:0 is applied after the coarse scan and no search runs,
for bring-up and for repeatable margin scans. GAIN_CODE, GAIN_STEPS and
GAIN_HEIGHT0-7 hold the results, and a restart clears them.

At the reset value the window's far edge lies within 11 steps of zero,
36.3 mV at the largest DAC step of 3.3 mV, beside the 46.3 mV that the
threshold_reach row's 85 mV leaves after the slicer bench's 38.7 mV offset
before trim. Noise shortens the window, which read the eye 7 to 34 mV short
of its noise-free height over 60 seeds on the fits of
``tests/cases/link_gain`` (``make logic-gain-sweep``, model), so the
noise-free eye at the code kept can lie further out than its window, and
the threshold reach is judged on the model at every corner and crossing
(sections 6 and 9).

4.3 Interpolator codes
----------------------

Each interpolator mixes two quadrant clocks in 16 unit cells and holds no
register. rx_logic drives its 16 thermometer enables and two quadrant
selects from flip-flops and moves one of them a clk_word cycle, and a select
changes only while its input carries no weight, so div4 never sees a runt.
The period in which a step lands still moves by more than one step of
3.125 ps. Over code steps pi0's falling-edge period spans 192.4 to 206.9 ps
(section 6.2). The pi bench's period rows cover pi0 and the clk_word that
div4 makes from it, and not the other three interpolators.

4.4 Margin scan
---------------

With CTRL bit 1 set the codes are held for the host. A scan point sets phase
0's code (the others follow 16 codes apart) and a threshold offset in DAC
steps, counts errors over 2^WORDS_LOG2 words and reports them in SCAN_ERR.
A point whose threshold would leave the DAC's range is reported as
saturated (STATUS), never as open. Codes 0 and 63 are in range, and only a
point beyond them is saturated. A start is taken only in hold, or in done
with training idle, so a start written in the cycle after a restart, while
done still reads its old value, is refused. A refused point, or one that a
restart cuts short, reads 65535 errors and saturated and moves no code.

5. Registers
============

The registers and their reset values are given below. Undefined addresses
read 0. Slicers are in the order up0, dn0, up1, dn1, up2, dn2, up3, dn3.

=========== =========== ============ ========== ==================================================================
address     name        access       reset      content
=========== =========== ============ ========== ==================================================================
0x00        CTRL        rw           0x00       bit 0 restarts training (self-clearing), bit 1 holds the codes for the host
0x01        STATUS      r            0x04       done, fail, training busy, scan busy, scan point saturated
0x02        CAUSE       r            0x00       bits 2:0 cause, bits 6:4 index
0x03        STEP        r            0          0 reset, 1 and 2 calibration, 3 coarse phase, 4 h1, 5 fine phase, 6 done, 7 fail
0x04-0x07   PI_CODE0-3  r, w in hold 0, 16,     interpolator codes
                                     32, 48
0x08-0x0F   TRIM        r            32         calibrated trim codes
0x10-0x17   DAC         r, w in hold 32         applied threshold codes
0x18        H1          r            0          h1 in DAC steps, two's complement
0x19        MIN_WIDTH   rw           6          least error-free window of a phase scan, in codes
0x1A        WORDS_LOG2  rw           6          words counted a point, as a power of two (above 15 acts as 15)
0x1B        TIMEOUT     rw           64         time-out of each step, in units of 1024 cycles, or of 16 x 2^WORDS_LOG2 cycles above WORDS_LOG2 = 6
0x1C        GAIN_CTRL   rw           0x03       bits 2:0 code held for training, bit 3 holds it and skips the gain search
0x1D        GAIN_LIMIT  rw           24         largest reach, 2 max(hi, -lo) + 1, kept by the gain search, in DAC steps
0x1E        GAIN_CODE   r            3          applied gain code
0x1F        GAIN_STEPS  r            0x00       bits 3:0 code steps of the search, bits 7:4 codes measured
0x20        SCAN_CODE   rw           0          phase 0's code of a scan point, the others 16k on
0x21        SCAN_THRESH rw           0          threshold offset of a scan point in DAC steps, two's complement
0x22        SCAN_CTRL   w            0          bit 0 starts one scan point
0x23, 0x24  SCAN_ERR    r            0          errors at the last scan point, saturating 16 bits, 65535 for a refused point
0x25, 0x26  PRBS_ERR    r            0          running PRBS errors, saturating 16 bits
0x27        PRBS_CTRL   w            0          bit 0 clears PRBS_ERR
0x28-0x2F   GAIN_HEIGHT r            0          eye height measured at gain codes 0 to 7 in DAC steps, 63 for a window at an end of the sweep
=========== =========== ============ ========== ==================================================================

6. Characteristics
==================

The figures below come from the CI run of commit 391b8ba (``.ci/run`` in a
fresh clone, ``signoff run signoff/miyori.toml`` at every corner). Every
row of that run ran, and all passed but the opening's pending row, which
failed because the opening was met at every corner; commit f7aa0bf removed
that row, and the run was stopped in its planted faults. Schematic figures
are ngspice on the netlists with estimated wire loads. Model figures come
from the link model on the fit that the model bench made at the same corner
in the same run. The figures of sections 6.1 to 6.4 and 6.7 that name
single-bench runs of commits f48fd08 to cf430e5 were made again, equal to
the last digit given, by the CI run of commit 23eb4e8 (``.ci/run`` in a
fresh clone, SIGNOFF PASS), whose circuits, benches and logic are those of
cf430e5 and whose model bench wrote the fits kept in ``tests/cases/link``
byte for byte. Limits are the specification's, or the project's own where
marked.

6.1 Lane
--------

The transistor lane carries PRBS-7 from the transmitter through the channel
and pads, and the demux's words are compared with the bits sent. The lane
runs on the enables, selects and DAC codes that rx_logic drove at the end of
its training on the model at the same corner. The results below come from
the lane bench run alone at each corner (``signoff sim signoff/miyori.toml
lane``, ``build/lane/tt``, ``ss`` and ``ff``, schematic) on commit 9f2a3aa
at ss and on commit cf430e5 at tt and ff, whose circuits, benches and logic
are the same. The superposition error is the model bench's of section 6.3.

====================================================== ========= ============ ============ ============
figure                                                 unit      tt           ss           ff
====================================================== ========= ============ ============ ============
PRBS-7 bits compared, errors                                     127, 0       127, 0       127, 0
eye height at the slicer inputs, h1 applied per branch mV        81.9         62.5         79.7
eye width at the slicer inputs                         UI        0.82         0.80         0.85
energy of the analog lane                              pJ/bit    0.136        0.116        0.161
main cursor h0, first post-cursor h1                   mV        50.0, -5.3   47.0, +0.3   42.7, -3.3
DAC step of the eight slicers                          mV        2.94 to 3.11 2.88 to 3.04 2.97 to 3.16
largest threshold reach, least DAC spare               mV        67.4, 26.3   52.9, 38.9   64.3, 30.6
data[15:0] launch after clk_word falls                 ps        28.6 to 31.2 38.1 to 41.1 22.5 to 24.9
superposition error of a full-swing run, share of h0   %         4.5          4.6          3.0
slicer input common mode                               V         0.507        0.449        0.566
model eye height and width, error against the lane     %         4.3, 1.2     10.1, 1.3    8.9, 2.4
margin scan against the lane's eye, worst of 3 phases  %         7.6          15.6         11.5
lane simulation cost, bench alone on eight cores       CPU s/bit 2.25         2.33         2.63
====================================================== ========= ============ ============ ============

6.2 Blocks
----------

The block benches give the figures below. The slicer's residual offset and
the interpolator's rows come from the slicer and pi benches of commit
f48fd08 run alone at each corner (``build/slicer_tt``, ``slicer_ss``,
``slicer_ff``, ``build/pi_tt_ob8``, ``pi_ss_ob8`` and ``pi_ff_ob8``,
schematic), after the slicer bench came to keep the nearer of two codes as
the logic does (design failures, note 7.19) and the interpolator's output
inverters grew (note 4.9). The residuals of the CI run of commit 391b8ba
were 3.19, 2.94 and 3.19 mV, and its INL 1.71, 1.99 and 2.87 ps. The other
rows are from that CI run.

=========================================================== ==== ============== ============== ==============
figure                                                      unit tt             ss             ff
=========================================================== ==== ============== ============== ==============
slicer offset before trim, largest of 32                    mV   38.7           38.7           38.7
slicer residual offset after calibration, largest of 32     mV   1.56           1.44           1.56
interpolator monotonic codes, periods                            64, 1          64, 1          64, 1
interpolator INL                                            ps   1.55           1.23           2.74
interpolator edge faults                                         0              0              0
pi0 falling-edge period over code steps                     ps   194.2 to 205.5 192.4 to 206.9 194.5 to 205.3
clk_word period over code steps                             ps   793.8 to 804.9 793.1 to 806.7 794.2 to 804.6
steady window of d[k] at its demux capture, wrong decisions ps   56.5, 0        41.3, 0        61.0, 0
slicer kickback at the input, worst level and sign          mV   3.30           2.35           4.54
kickback at the next sampling instant                       mV   1.46           0.74           2.16
kickback, common mode                                       mV   7.38           6.12           6.69
=========================================================== ==== ============== ============== ==============

The slicer's input-referred noise is measured in two ways, both on up0 with
its lane mismatch at the lane's common mode. The estimate takes the
integration gain, time and node capacitance from one noiseless decision.
The transient measurement injects seeded channel noise into the core and
precharge devices, counts 300 decisions at four input levels and fits
their spread, with a standard error of about 8 %. It is the slicer's
figure, and the model's fit takes it plus one standard error. The estimate
leaves out the output nodes' reset and the latch, reads 0.6 to 0.8 of the
transient figure, and only places the transient run's levels. The figures below are from the schematic
(same run), against the plan's budget of 2 mV rms. The slicer before the
redesign of design failures, note 3.13, gave 4.29, 5.32 and 3.15 mV by the
estimate and 6.58, 9.12 and 6.06 mV by the transient measurement
(``build/noise/c_tt``, ``c_ss`` and ``c_ff``).

=========================================================== ====== ========== ========== ==========
figure                                                      unit   tt         ss         ff
=========================================================== ====== ========== ========== ==========
slicer noise, estimate                                      mV rms 1.59       1.81       1.49
slicer noise, transient decisions, with standard error      mV rms 2.63, 0.35 3.58, 0.49 2.68, 0.36
slicer integration time                                     ps     9.13       13.86      5.92
figure that feeds the fit                                          transient  transient  transient
=========================================================== ====== ========== ========== ==========

The latch, which the estimate leaves out, reaches the input divided only by
the integration gain of 1.6 to 1.9, so the transient figure misses the
budget (design failures, notes 3.12 and 3.13).

6.3 Link model
--------------

The model's figures are listed below, from the model bench of commit
f48fd08 run alone at each corner (``signoff sim signoff/miyori.toml model``,
``build/model/tt``, ``ss`` and ``ff``), whose fits are the ones kept in
``tests/cases/link``. The opening at 1e-12 is an estimate. It assumes the
specification's transmit jitter (0.01 UI rms random and 0.05 UI
peak-to-peak sinusoidal at 100 MHz), the random jitter that the receiver's
clock path adds at the slicer clock (section 6.7), and the noise given in
the table, the front end's .noise at the slicer input weighted by the
slicer's window plus the slicer's own noise. The two random jitters are
summed in power and convolved with the sinusoid's arcsine density, and the
statistical eye averages the voltage error rate over that density at each
sampling time. It filters the pulse by the slicer's integration window,
sets each slicer's threshold from its trained DAC code and reduces each
phase's span by twice the distance of its trained sampling time from its
own centre, never by less than the largest interpolator step near the code
(design failures, notes 2.9 and 2.12). The bit-by-bit model that trains the
logic leaves the receiver's jitter out. The stacked figure, with both
random jitters summed in power and taken as dual-Dirac on the span of ISI
and noise, is printed beside it. The training time alone comes from the
model bench of the CI run of commit 66a20de, in which rx_logic measures the
gain codes before the h1 search (section 4.2).

============================================================= ====== ========== ========== ==========
figure                                                        unit   tt         ss         ff
============================================================= ====== ========== ========== ==========
training time from the release of rst_n                       us     34.4       34.4       38.6
horizontal opening at 1e-12 (estimate)                        UI     0.409      0.158      0.424
stacked figure                                                UI     0.258      0.028      0.258
worst phase                                                          3          2          3
noise assumed, front end and slicer                           mV rms 1.83, 2.63 1.56, 3.58 1.86, 2.68
receiver clock jitter assumed                                 ps rms 0.206      0.435      0.130
trained h1, DAC codes                                                -2         +1         -1
h1 at the trained phase, pulse's h1 one UI after its peak     mV     -5.0, -5.1 +3.5, +0.5 -3.7, -3.2
model eye height                                              mV     78.4       68.8       72.6
model eye width                                               UI     0.81       0.79       0.87
============================================================= ====== ========== ========== ==========

The table below gives the opening at 1e-12 on the fits of commit 8e627d9's
circuits as the logic was before the repairs of design failures, notes 7.14
to 7.22 (``build/model/tt``, ``ss`` and ``ff`` of that commit), with the
repaired logic on the same fits (``build/link_now``), and with the repaired
logic, the receiver's clock jitter and the interpolator's larger output
inverters of note 4.9 (the runs of the table above). The first two leave
the receiver's jitter out. Offset calibration already ended on the nearer
code in the logic, so the trims and the residual offsets in the estimate
are the same in the first two columns; the movement comes from the h1 code
(design failures, note 7.16).

================================================ ====== ====== ======
opening at 1e-12 (estimate), UI                  tt     ss     ff
================================================ ====== ====== ======
logic before the repairs, no receiver jitter     0.401  0.152  0.426
repaired logic, no receiver jitter               0.356  0.202  0.381
repaired logic, receiver jitter, new inverters   0.409  0.158  0.424
================================================ ====== ====== ======

The logic bench closes rx_logic's loops around the model in 35 cases on
the fits in ``tests/cases/link`` and ``tests/cases/link_gain``, and all 35
pass (model, logic bench of the CI run of commit 66a20de). Among them are
scans of a lane whose training failed or timed out, training at the
largest count length, which takes 18,591,476 cycles with six gain codes
measured, training of each corner's fit with the slicer's noise at 0.1 mV,
an upper slicer with -40 mV of offset at +30 mV of h1, which trains at trim
46, two upper slicers trimmed near code 60 at +30 mV of h1, which end in
cause 2, and six slicers whose equal point lies one, two or three steps
beyond either end of the DAC, which end in cause 1. Every training case
judges H1 against the h1 at the trained phase. The bench also trains 880
seeded runs (200 each at +30, -4.5, +15 and -15 mV of h1 on the tt fit and
40 on each of the ss and ff fits at their own h1) and counts those whose h1
ends more than one DAC step from the h1 at the trained phase. None of the
880 misses, against an aim of 2 %, printed as the stretch row
h1_search_misses. The search that
centred on the error-free window alone missed 43 of 880 runs on the fits
of commit 6f028b2, 27 of them at +30 mV, because a few error counts set
that window's walls (design failures, note 7.23).

The fits in ``tests/cases/link_gain`` are those of ``tests/cases/link``
with the pulse of code k scaled by 1.5 dB for every code from code 3, the
straddle fit at 0.668 of the tt pulse and the closed fit at 0.3 of it at
every code. The gain cases of the same run are given below, with the
threshold reach at the code kept taken as the slicer bench's 38.7 mV
offset before trim, the magnitude of h1 and half the noise-free model eye.

=================== ========================== ========= ============= ===========
case                heights read, codes 0 up   code kept noise-free    reach (mV)
                    (DAC steps)                          eye (mV)
=================== ========================== ========= ============= ===========
tt                  12 14 18 22 26             3         82.5          82.9
ss                  12 15 20 24                2         70.4          76.8
ff                  11 13 16 20 23 29          4         86.2          81.8
straddle            6 8 11 14 17 20 26         5         77.6          80.5
large h1            10 12 16 19 23             3         71.8          80.8
closed              4 4 3 4 4 2 4 4            cause 5   none          none
code 5 held         none                       5         not judged    not judged
restart at code 1   11 15 18 20 27             3         82.5          82.9
=================== ========================== ========= ============= ===========

The ss gain fit keeps code 2, because code 3's window of 24 steps reads a
reach of 25 (design failures, note 7.29). The tt fit trains in 34.4 us, the
ss fit in 30.1 us, the ff fit in 38.6 us and the straddle fit in 42.9 us,
and the worst training of the module tests, with
three coarse attempts and all eight codes measured, takes 63,193 cycles
(50.6 us, ``make logic-tests``, Icarus). Over 60 seeds the h1 window of a
code spreads over up to five steps (``make logic-gain-sweep``,
``build/logic/gain_sweep/sweep.log``, model), so the straddle fit can keep
code 6, whose noise-free eye of 92.5 mV gives a reach of 87.9 mV (design
failures, note 7.28).
The Icarus reset test finds no unknown output after reset.

6.4 Logic timing
----------------

rx_logic goes through the stock OpenROAD flow on the asap7 platform
(``make flow``, ``flow/run.sh``). It is synthesised at the slow corner,
repaired at the slow and fast corners together, placed, routed and
finished. Its figures come from static timing of the routed layout with the
flow's extracted parasitics, one corner loaded a session. The timing
constraints are listed below, in the flow's units.

================================ ===================================================
constraint                       value
================================ ===================================================
clk_word period                  800 ps
clock uncertainty, setup, hold   10 ps (over code steps pi0's falling-edge
                                 period spans 192.4 to 206.9 ps and clk_word's
                                 793.1 to 806.7 ps, section 6.2, and the word
                                 period rows allow 790 to 810 ps)
derate, early and late           0.95 and 1.05 of every cell and net delay
data[15:0] input delay           10 to 300 ps after the falling edge of clk_word
                                 at the port, the window of the data launch rows
other inputs, outputs            200 ps of the period outside, 40 ps and 0 ps of
                                 hold
================================ ===================================================

The figures of the CI run of commit 23eb4e8 (``.ci/run`` in a fresh clone,
routed layout with extracted parasitics) are listed below. Synthesis gives
8,390 cells. The repairs of design failures, notes 7.14 to 7.22, added
logic to the sequencer and the checker, and the slow corner's setup slack
fell from 30 to 20 ps.

=============================================== ====== ==========
figure                                          unit   value
=============================================== ====== ==========
worst setup slack, slow corner                  ns     0.020
worst hold slack, slow corner                   ns     0.036
worst setup slack, fast corner                  ns     0.123
worst hold slack, fast corner                   ns     0.021
detailed-routing violations                            0
derate measured on the worst paths              %      5.000
=============================================== ====== ==========

The worst setup path at the slow corner runs from reg_addr[4] to
reg_rdata[0], the register read. The derate is measured, not read from the
constraints. The worst setup and hold paths at each corner are reported
with both clock paths expanded. The launch clock network, the data path and
the capture clock network of each are compared with the same path with the
derate removed, and the least ratio is given. The launch clock and data are
taken on the side of the check and the capture clock on the other side,
except that the clock of an output delay's reference pin is taken on the
check's own side, as OpenSTA times it. The short bench ``flow/run.sh --cts``
measures the same figure on the netlist with its clock tree built, before
routing, with parasitics estimated from the placement (5.000 % in
``build/flowfix/cts_1core`` and in the CI run of commit 0d64a7d).

6.5 DAC steps between adjacent codes
------------------------------------

The dac bench takes the DAC's differential output at all 64 codes from
operating points and scales each step by each lane slicer's own trip gains,
measured at codes 0, 16, 48 and 63. The smallest and largest of the 63 steps
of the eight lane slicers are listed below (schematic, CI run of commit
0d64a7d). The smallest step is always the one from code 31 to 32, where every
bit changes and the bit drivers' on-resistance counts most.

====================================== ====== ============ ============ ============ ===========
figure                                 unit   tt           ss           ff           limit
====================================== ====== ============ ============ ============ ===========
smallest step, codes 31 to 32 (up1)    mV     1.91         1.68         1.92         1.5 (project)
largest step, codes 26 to 27 (up2)     mV     3.23         3.26         3.14         4.5 (project)
====================================== ====== ============ ============ ============ ===========

6.6 Sign-off run time
---------------------

The CI run of commit 6b21c0d (``.ci/run`` in a fresh clone on eight cores,
with the machine to itself) took 2,797 s from start to end, and printed no
ci_wall_s because it stopped at its faults check. The specification's rows
took 1,832 s and the planted faults 886 s, and the build, unit tests and
lock check the rest. Sign-off starts one bench at a corner on each core, in
the order of the rows, and the model, lane, dac and pi benches run their own
block runs or decks on every core. The lane's transient, the trainings, the
flows and the logic bench run at nice 0, and every block run and block bench
at nice 8. The time of each bench run is listed below, with its start and
end in minutes from the start of the rows, read from the times of its
command files, its time-out and the share of the time-out that it used.
Every bench used less than half of its time-out, and the run met 60 minutes
but not the 30-minute aim. The lanes' block runs took 838 to 856 s against
1,278 to 1,296 s in the CI run of commit 141af25, because the 32 seeded
slicers' offsets, the last of them to end, now start first.

========= ====== ====== ====== ========== ========== ========
bench     corner start  end    minutes    time-out   share
========= ====== ====== ====== ========== ========== ========
dac       ff     24.4   29.0   4.7        40         12 %
dac       ss     23.9   29.0   5.1        40         13 %
dac       tt     22.9   26.5   3.6        40         9 %
flow      tt     14.4   30.5   16.1       75         21 %
flow_cts  tt     15.0   22.2   7.2        30         24 %
kickback  ff     21.0   22.9   1.9        30         6 %
kickback  ss     18.0   21.6   3.6        30         12 %
kickback  tt     15.6   21.0   5.3        30         18 %
lane      ff     0.0    24.9   24.9       90         28 %
lane      ss     0.0    23.9   23.9       90         27 %
lane      tt     0.0    24.4   24.4       90         27 %
logic     tt     13.6   15.6   2.1        20         10 %
model     ff     11.6   21.2   9.6        45         21 %
model     ss     5.3    18.0   12.7       45         28 %
model     tt     0.0    11.6   11.6       45         26 %
phases    ff     22.2   29.9   7.7        100        8 %
phases    ss     21.6   29.7   8.2        100        8 %
phases    tt     21.2   29.6   8.4        100        8 %
pi        ff     26.5   29.9   3.4        100        3 %
pi        ss     0.0    5.3    5.3        100        5 %
pi        tt     24.9   29.7   4.8        100        5 %
slicer    ff     0.0    13.6   13.6       100        14 %
slicer    ss     0.0    15.0   15.0       100        15 %
slicer    tt     0.0    14.4   14.4       100        14 %
========= ====== ====== ====== ========== ========== ========

The six planted faults ran side by side after the rows, each rerunning the
bench of its row in a copy of the project at every corner where the bench
has corners. The two model bench reruns (``slicer_cint_unit.patch`` and
``bias_gm_ratio.patch``) and the phases bench rerun under
``dfe_select_swap.patch`` set the phase's length.

The schematic lanes' transients ran at 2.46, 2.38 and 2.55 CPU seconds a
bit at tt, ss and ff in this run, against 4.25, 4.10 and 4.37 in the CI run
of commit f7aa0bf, which took 3,899 s with the same lane deck but for the
interpolator's output inverters. The lane deck's cost a bit fell by the
same factor as the whole run, so most of the difference is the machine's
speed and load, not a change of the benches. The clock jitter runs added
about 1.5 CPU minutes to each model and lane bench, and the logic bench's
h1 sweep about 2.5 CPU minutes.

6.7 Clock path jitter
---------------------

ngspice's devices are silent in transient, so the random jitter that the
receiver's clock path adds at the slicer clock is measured by the model
bench with seeded device noise (``benches/clock/clock_jitter.sh``). Two
clk_rx take ck0 and ck90 behind 50 ohm and drive one interpolator at code 8,
where both quadrant clocks carry equal weight and the mixed edge is
slowest, into the pi bench's load. Every device that conducts while the
edge forms carries a seeded PWL current of 4kT gamma gm or 4kT gds, the
larger, from its own operating point along the edge, with gamma of 1 and a
2 ps sample spacing (250 GHz). The two leak resistors carry 4kT/R, and the
bench sources carry none. Sixty rising edges, after six left out for
settling, are compared with those of the same deck without noise. The
figures below are from the model bench of commit f48fd08 (``build/model/tt``,
``ss`` and ``ff``, ``logs/clock_jitter.log``, schematic).

=========================================== ====== ============ ============ ============
figure                                      unit   tt           ss           ff
=========================================== ====== ============ ============ ============
random jitter at the slicer clock, with     ps rms 0.206, 0.019 0.435, 0.040 0.130, 0.012
standard error
edges compared                                     60           60           60
CPU time of the run                         s      96.5         89.9         83.8
=========================================== ====== ============ ============ ============

With the interpolator's first output inverter at 2 fins, before note 4.9 of
the design failures, the figures were 0.332, 0.762 and 0.180 ps, and at tt
the receivers gave 0.078 ps, the mixer cells, pass gates and leak
resistors 0.086 ps and the first output inverter 0.290 ps.

7. Energy
=========

Energy is the mean supply current over whole word periods times vdd,
divided by the bits received, with the 50 uA reference counted at vdd and
the logic left out. The lane has one supply a block group, and the split
below comes from the lane bench at each corner (schematic, the runs of
section 6.1). The interpolators' larger output inverters of design
failures, note 4.9, added 0.003 pJ/bit at tt.

=================================== ====== ====== ====== ======
figure                              unit   tt     ss     ff
=================================== ====== ====== ====== ======
front end, bias and 50 uA reference pJ/bit 0.0661 0.0603 0.0721
clock receivers and interpolators   pJ/bit 0.0468 0.0342 0.0621
slicers, DACs, selects and latches  pJ/bit 0.0196 0.0185 0.0222
divider and demux                   pJ/bit 0.0038 0.0032 0.0045
whole lane                          pJ/bit 0.1363 0.1163 0.1610
=================================== ====== ====== ====== ======

The front end, with its two CML stages always on, takes about half of the
energy, and the interpolators' fast receiver edges and leaks about a
third. Every corner lies far below the specification's 0.6 pJ/bit and
the stretch value of 0.45 pJ/bit.

8. Slicer kickback
==================

The StrongARM slicers' regeneration kicks back through their input pairs
onto the CTLE 2 output, where the next phase samples about 50 ps later. The
kickback bench places the four phases in the lane's load on the real front
end, holds a DC input at slp/sln and clocks the phases from bench clocks. It
measures the deviation of slp - sln from its value before the clocks start,
at 2 mV, where the slicers decide both ways, and at 40 mV, near h0, where all
eight resolve hard. The large level sets the figures below (schematic, same
run as section 6). The project's row holds the differential kick to at most
5 mV, the target of architecture, section 2.

======================================= ====== ====== ====== ======
figure                                  unit   tt     ss     ff
======================================= ====== ====== ====== ======
differential kick, worst level and sign mV     3.30   2.35   4.54
differential kick at the next sample    mV     1.46   0.74   2.16
common-mode kick                        mV     7.38   6.12   6.69
======================================= ====== ====== ====== ======

The kick at the next sampling instant takes 1.5 mV of the eye at tt and
2.2 mV at ff, 1.8 % and 2.8 % of the eye height there. The kick grew with
the slicer's input pair, 3.5 times wider since design failures, note 3.13.
The kick acts against the input, like a small loss of gain at the instant of
decision, and the common-mode part is rejected by the slicers' input pairs.
The transistor lane of section 6 carries the kick in its eye, while the
model's pulse response, the half difference of two runs of opposite
polarity, leaves it out.

9. Crossed corners
==================

``make crossings`` reruns the model bench at four crossings of the
specification's ranges that the locked corners leave out: ss at 0 C
(ss_cold), ff at 0.665 V and 100 C (ff_hot_low), ss with R and C at 0.85
(ss_rc_low) and ff with R and C at 1.15 (ff_rc_high). Each run holds the
front end's runs at all eight gain codes, the slicer's noise, the eight lane
slicers' trip runs and the training on the model, and the reach is taken
over the lane's slicers and the slicer bench's 32 seeds. The table below is
from ``make crossings CROSSING_LANE=ss_rc_low`` on commit d3e878c
(``build/crossings``, schematic, and model for the training, eye, opening
and reach).

====================================== ============= ============= ============= =============
figure                                 ss_cold       ff_hot_low    ss_rc_low     ff_rc_high
====================================== ============= ============= ============= =============
h0, h1 at the trained code (mV)        45.0, -1.4    51.4, 2.4     40.6, 5.5     43.5, -7.7
gain code trained on the model         2             6             6             0
training on the model                  done          done          done          done
model eye height (mV)                  63.3          80.6          59.8          63.5
opening at 1e-12, model (UI)           0.307         0.431         0.250         0.380
threshold reach, 8 + 32 slicers (mV)   71.8          80.6          73.3          78.1
reach spare in the DAC (mV)            6.0           12.0          9.1           7.1
DAC step of 8 slicers (mV)             2.51-2.79     2.99-3.35     2.66-2.97     2.75-3.05
slicer noise, transient (mV rms)       2.14          2.58          2.42          2.19
tail vds less vdsat, CTLE 1, 2 (mV)    79, 118       82, 83        not run       183, 240
pair vds less vdsat, CTLE 1, 2 (mV)    232, 109      172, 52       not run       221, 72
====================================== ============= ============= ============= =============

Every crossing trains on the model with an opening at 1e-12 of 0.250 UI or
more and a reach of 80.6 mV or less. At ss_rc_low the transistor lane ran on
the codes trained on the model (gain code 6) and recovered 127 bits with no
error, with an eye of 57.1 mV by 0.850 UI (schematic). The lane bench runs
no front-end PRBS deck, so its headroom figures are those of the model
bench at ss_rc_low on commit d70f748, 18 and 13 mV for the tails and 205
and 94 mV for the pairs (``build/x3``). The DAC step still leaves 3 mV +-10
% at ss_cold and ff_hot_low, and that case stands in the pending list
(design failures, notes 3.25 to 3.27).

10. Wiring sensitivity
======================

The lane is not drawn, so the wiring sensitivity stands in for its layout. Every row
was rerun with every local wire load doubled (``signoff run
signoff/miyori.toml -D wires=double`` into ``build/wires/double``, at the
same commit and time as the single run of section 6), and ``make
wires-table`` lists each row's figure at single and double load with its
movement. The double run ended in SIGNOFF OPEN with the same rows open as the
single run, so no row fails at double wire load that passes at single load.

The largest movements toward a limit are listed below.

- The margin scan against the transistor eye at ss moves from 13.9 % to
  19.1 %, against the limit of 20 %.
- The interpolator's INL at ss moves from 3.81 to 6.92 ps, against the
  specification's 8 ps and the 3 ps design target.
- The DFE window at ss shrinks from 46.1 to 31.0 ps, against 25 ps.
- The eye height falls by 3.4 to 3.8 mV at every corner, and the data launch
  moves 3 to 9 ps later.
- The opening at 1e-12 at ff falls from 0.156 to 0.085 UI.

The table below is generated, so its rows follow the run's order.

.. include:: wires_table.rst

11. Plots
=========

The plots below are kept in ``doc/plots`` and written by ``make plots``
(``doc/plots/run.sh``) from the lane runs and the fit of the tt lane run of
the CI run of commit 6b21c0d, and the routed layout of that run's flow.

=========================== =============================================================== ================================================
plot                        content                                                         source
=========================== =============================================================== ================================================
channel_loss.png            \|SDD21\| of the project channel                                  model, ``miyori channel``
eye_tt.png, _ss, _ff        slicer-input eye with h1 applied per branch, and its opening     schematic, lane bench of section 6
                            against sampling delay
bathtub.png                 errors of the logic's margin scan against phase 0's code        model, ``miyori-link train`` on the tt fit
eye2d.png                   errors of the margin scan against code and threshold            model, the same run
training.png                phase 0's code and the eight DAC codes through training, with   model, ``miyori-link train --trace``, the same fit
                            the sequencer's step
flow_routed.png             routed rx_logic, metals 2 to 7                                  layout of ``make flow`` in section 6.4
                                                                                            (``make flow-plot``)
=========================== =============================================================== ================================================

12. Items not met
=================

The items below are not met or not built, and each stands in the pending
list, which CI prints in full. The figures are those of the CI run of
commit 66a20de unless another run is named.

- The DAC step leaves 3 mV +-10 % at ss at 0 C (2.51 to 2.79 mV) and at ff
  with 0.665 V and 100 C (2.99 to 3.35 mV), and the single-code step at ss
  with R and C at 0.85 is 1.027 mV against 1.5 mV (section 9 and design
  failures, notes 3.26 and 3.27, schematic).
- Three rows keep less than 3 % of their limit: the largest DAC step at ff
  (3.232 mV against 3.3 mV), the stacked opening at ss, a stretch row
  (0.148 UI against 0.15 UI), and the interpolator's falling-edge and
  clk_word periods (0.4 to 2.4 %).
- The planted fault slicer_cint_unit is no longer caught by the opening
  row, because the gain code recovers the eye under it (0.186 UI at ss).
- Aims: CI in 30 minutes (3,350 s), the lane at 2 CPU seconds a bit or
  less (2.16 at tt), the interpolator's INL near 2 ps at every corner (2.74
  ps at ff), the slicer's noise near 2 mV (2.07 to 2.95 mV rms by the
  transient measurement), and an h1 that the DFE removes (h1 is -2.0 to
  -0.7 mV at the trained codes, and the pulse near its peak carries a few
  mV of kickback, design failures, note 5.11).
