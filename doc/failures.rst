.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

=============================
miyori-rx design failures
=============================

Each note gives what failed, its cause, the fix and the run that showed it.
Runs named ``build/...`` are schematic ngspice runs in a designer's run
folder, which is not committed. A note whose fix reads "none yet" is still
open and stands in ``signoff/pending`` where it misses a limit.

1. Front end
============

1.1 CTLE 2 output common mode above the slicer range at ff
----------------------------------------------------------

With a 600 ohm load at about 290 uA a side, rscale 0.85 left 150 mV of drop
at 0.735 V, and the slicer inputs sat at 0.583 V, above the 0.58 V that the
slicer accepts. CTLE 2 now runs 590 uA a side into 325 ohm, which gives
0.567 V at ff and 0.449 V at ss. CTLE 1 took a lower load to hold the
overall gain. Shown by the ac run at ff (``build/frontend_dev/ac/base_ff``).

1.2 First-cut front end too hot for the threshold reach
-------------------------------------------------------

With CTLE 1 at 600 ohm the pulse estimate gave h0 = 73 mV and an eye of
112 mV at tt, so offset + h1 + H/2 passed the 87 mV reach. The CTLE 1 load
was lowered to 280 ohm and the degeneration retuned, for h0 of 48 to 54 mV
at tt in transient (``build/frontend_dev/run_pulse_tt``).

1.3 Termination bench hid the series switch resistance at ss
------------------------------------------------------------

A single-ended test current into one switch returned through the vcm
divider and lifted vcm to about 0.70 V, so the pmos switches read 28 ohm at
ss with 320 fins. At the real vcm (0.466 V at ss) a probe gave 31 ohm. The
bench now drives the two switches with equal and opposite currents, and the
switches are 480 pmos plus 96 nmos fins, 26.2 ohm at ss
(``build/frontend_dev/run_term_ss``).

1.4 Slicer-load stand-ins drew current from the front end's supply
------------------------------------------------------------------

The gate stand-ins for the slicer inputs had their drains on vdd and
conducted about 0.45 mA at ff, which read as front-end power. Their drains
moved to a separate bench supply (``build/frontend_dev/run_pulse_ff``).

1.5 The CTLE over-equalises the channel
---------------------------------------

The two stages peak by 11 to 12 dB at 10 GHz against DC, and h1 at the
slicer input is -4.1 to -4.7 mV at tt (lane bench pulse run,
``build/me/lane_tt/pulse``), so the DFE removes no ISI at present and the
h1 search of the logic must accept a small negative h1. Fix: none yet. Less
peaking gave smaller eyes at ff in the first trials.

1.6 The quarter tap divided the signal and not the noise
--------------------------------------------------------

About 98 % of the front end's noise at the slicer input arises after the
termination's tap, and the tail current came from the fixed 50 uA reference
while the loads follow rscale, so the lane's eye was 62.5 mV at ss against
81.9 mV at tt. The first trial took the tap to 0.3 (35 + 15 ohm), set the
tails from a constant-gm loop against a resistor of the load's kind, gave
CTLE 2 an lvt pair and cut its peaking (300 ohm with 140 fF in place of
240 fF, chosen on the front end's PRBS eye at tt, ss and ff in
``build/fe/t_*``). CTLE 1 takes the lvt pair too, because the sign-off
netlist carries only the listed ctle_stage and the subcircuits under it, so
both stages share one pair flavour. vcm moved from 0.7 to 0.8 vdd to give
CTLE 1's tails back the 60 mV (0.207 V of vds at ss). The model bench gave
the figures below, ss first (``build/fe/model_ss_t1``, and with the
start-up device of note 1.7 ``model_ss_t2``, ``model_tt_t2`` and
``model_ff_t2``, whose figures are listed, schematic).

============================================== ============ ============ ============
figure (model bench, schematic)                ss           tt           ff
============================================== ============ ============ ============
h0, h1 at the slicer input (mV)                60.7, -2.4   58.9, -4.6   50.6, -1.6
model eye height (mV), width (UI)              99.8, 0.84   98.5, 0.83   83.7, 0.83
opening at 1e-12 (UI)                          0.336        0.505        0.418
superposition error (%)                        3.67         2.99         2.30
largest threshold reach, least spare (mV)      73.6, 16.3   75.0, 17.1   64.7, 31.9
DAC step of the eight slicers (mV)             2.82 to 2.99 2.89 to 3.06 3.03 to 3.21
adjacent-code DAC steps, dac bench (mV)        1.64 to 3.09 1.92 to 3.15 2.09 to 3.29
front-end noise, weighted (mV rms)             1.80         1.92         1.95
slicer noise taken by the fit (mV rms)         3.49         2.34         2.18
CTLE 2 pair vds min, vdsat (V)                 0.166, 0.131 0.172, 0.109 0.171, 0.101
CTLE 2 pair time in triode (%)                 0            0            0
slicer input common mode (V)                   0.452        0.512        0.550
DC gain, source to slicer input                0.082        0.083        0.079
============================================== ============ ============ ============

The DC gain comes from the ac deck at 100 MHz (``build/fe/ac``) and was
0.058, 0.064 and 0.060 before. The same PRBS deck on the former slvt pair at
ss gives 0.117 V of vds at least against 0.131 V of vdsat, and 78 % of the
run in triode (``build/fe/ac/old_prbs_ss``). The noise split puts 37 % in
CTLE 1's load, 28 to 32 % in its pair, 26 to 29 % in CTLE 2 and about 5 % in
the termination, channel and switches at every corner, so the 1.2 to 1.35
times larger h0 came with the noise almost unchanged (1.56 to 1.86 mV
before). The eyes of about 100 mV at ss and tt break the threshold reach
over the slicer bench's 32 seeds, whose worst offset before trim is
38.7 mV: with h1 near 2.4 mV in magnitude and a step of 2.82 mV, a reach of at most
85 mV and 3 mV of spare hold only for H up to about 86 mV (note 1.8).

1.7 The constant-gm bias stayed off after a supply ramp
-------------------------------------------------------

The constant-gm loop also holds at a few nA. Its first start-up device, one
rvt fin from the reference diode's gate into nref, let the loop settle there
after a 10 ns supply ramp at tt, ff and ff with R and C at 1.15 (vbn 0.078,
0.074 and 0.062 V, CTLE 2 outputs at vdd), while the operating point found
the running state at every corner, so the model bench did not show it
(startup deck, ``build/fe/startup``). Fix: two lvt fins, which start the
loop at tt, ss, ff and the three crossings of note 9.4 and leave vbn at the
operating point unchanged to 0.1 mV. The model bench runs the start-up deck
and fails when the slicer common mode after the ramp is more than 10 mV from
the operating point's.

1.8 The first tracking front end broke the reach over the 32 seeds
------------------------------------------------------------------

The eyes of note 1.6 (99.8 mV at ss, 98.5 mV at tt) leave a reach of
38.7 + 2.4 + 49.9 = 91 mV for the slicer bench's worst seed against the
85 mV row, and no spare. The tap was kept at 0.3, because the noise arises
after it, and the gain was cut at the end of the chain instead: CTLE 2's
pair went from 144 to 84 lvt fins, which lowers its gm at the same tail
current and leaves CTLE 1's noise and signal in the same ratio. On the
front end's PRBS eye 96 fins gave 88.5 and 85.9 mV at tt and ss and 84 fins
83.9 and 81.6 mV (``build/fe/t2_nin*``). The model bench at ss gave
(``build/fe/model_ss_t3``, schematic):

============================================== ============ ============
figure (model bench, ss, schematic)            trial 1      trial 2
============================================== ============ ============
CTLE 2 pair fins                               144          84
h0, h1 at the slicer input (mV)                60.7, -2.4   50.1, -0.1
model eye height (mV), width (UI)              99.8, 0.84   83.1, 0.85
opening at 1e-12 (UI)                          0.336        0.318
superposition error (%)                        3.67         2.59
largest threshold reach, least spare (mV)      73.6, 16.3   63.0, 24.1
DAC step of the eight slicers (mV)             2.82 to 2.99 2.73 to 2.89
front-end noise, weighted (mV rms)             1.80         1.59
CTLE 2 pair vds min, vdsat (V)                 0.166, 0.131 0.225, 0.154
CTLE 2 pair time in triode (%)                 0            0
slicer input common mode (V)                   0.452        0.461
============================================== ============ ============

The smaller pair needs more gate voltage, so its sources sit lower and its
tails lose 4 % of their current at ss. The slicer common mode rose by 9 mV
and the DAC step fell by 3 %, still within its row. With the worst seed the
reach is 38.7 mV, plus the magnitude of h1, plus 41.6 mV, within 85 mV at ss. tt and ff followed
(``build/fe/model_tt_t3`` and ``model_ff_t3``):

============================================== ============ ============ ============
figure (model bench, trial 2, schematic)       ss           tt           ff
============================================== ============ ============ ============
h0, h1 at the slicer input (mV)                50.1, -0.1   48.7, -2.2   42.6, -0.1
model eye height (mV), width (UI)              83.1, 0.85   81.1, 0.83   66.2, 0.80
opening at 1e-12 (UI)                          0.318        0.482        0.361
superposition error (%)                        2.59         2.55         2.11
largest threshold reach, least spare (mV)      63.0, 24.1   64.0, 27.1   54.3, 41.3
DAC step of the eight slicers (mV)             2.73 to 2.89 2.86 to 3.02 3.00 to 3.18
front-end noise, weighted (mV rms)             1.59         1.70         1.78
CTLE 2 pair vds min, vdsat (V)                 0.225, 0.154 0.219, 0.129 0.214, 0.121
slicer input common mode (V)                   0.461        0.516        0.553
============================================== ============ ============ ============

The eye at ss now exceeds tt's, and the opening at ff fell from 0.424 to
0.361 UI with its eye (73.2 mV before).

1.9 The start-up device's singular matrix stopped the slicer bench at tt and ff
-------------------------------------------------------------------------------

The fresh-clone CI run of commit eb36456 failed the slicer bench at tt and
ff (offset_residual and offset_samples not measured): ngspice reported a
singular matrix at the thermal node of the start-up device Nsu
(``n.xbias.nsu#t``) at the operating point of a later search transient,
and then resolved it by gmin stepping. offsets.sh accepts a singular matrix
only inside a gmin stepping that completes, and here the warning is printed
before the stepping's start note, so the deck was refused. At ss the same
warning came inside the stepping and passed. Every other row of that run
was met, the lane benches recovered PRBS-7 at every corner, and the fits
were written byte for byte as committed. Fix: the log check accepts a
singular matrix when a gmin stepping completes after it, which is what its
comment meant. The tt logs of that run pass the new check, and the CI run
of commit 141af25 passed the slicer bench at every corner with it. The start-up device is also the one that left ss at 0 C
without bias (note 9.5), and the start-up of note 1.13 has no such device.

1.10 A larger CTLE pair did not make the gm follow the resistors
----------------------------------------------------------------

At 10 GHz the largest single term of the front end's gain change at the
crossings is the CTLE pairs' gm against the resistors (note 9.6). At ss with
R and C at 0.85 the pairs' gm times their load fell by 1.57 dB (CTLE 1) and
1.86 dB (CTLE 2) from ss, and at ff with R and C at 1.15 it rose by 0.74
and 1.19 dB from ff. The first attempt ran the pairs at a lower current
density, nearer the 2.1 uA a fin of the bias's Ngm against their 3.9 and
6.8 uA, with CTLE 2 at 144 fins or CTLE 1 at 120. The front end's pulse
deck gave the h0 below (``build/xfe/trials/n2_144`` and ``n1_120``, and
``base`` for the design of note 1.8, schematic).

=========================== ====== ====== ====== ========= ========== ==================
h0 at the slicer input (mV) tt     ss     ff     ss_rc_low ff_rc_high ratio to ss, to ff
=========================== ====== ====== ====== ========= ========== ==================
design of note 1.8          48.9   48.9   42.1   26.3      74.2       0.538, 1.76
CTLE 2 pair at 144 fins     58.8   59.3   49.8   32.3      86.5       0.545, 1.74
CTLE 1 pair at 120 fins     56.4   58.0   47.8   31.5      83.4       0.543, 1.74
=========================== ====== ====== ====== ========= ========== ==================

The ratios of the crossings to their locked corners hardly moved, while the
gain rose by 14 to 21 % at every corner, which would take the threshold
reach at tt (82.7 mV on the lane bench) past 85 mV.
The shortfall lies in the bias and the tails' mirror rather than in the
pairs (note 9.6). Fix: none in the CTLE, and both trials were dropped.

1.11 Degeneration capacitance from the kit's devices
----------------------------------------------------

The second attempt took the degeneration capacitance from devices, which do
not follow cscale. Gate capacitance in inversion follows the device corner:
a pmos_slvt gives 54, 63 and 80 aF a fin at ss, tt and ff, so at the
crossings it moves with cscale and at the locked corners against it, and it
was not used. An rvt nmos held off, with its gate on one source and its
channel on the other, gives only its gate overlap, 21.1, 22.6 and 24.0 aF a
fin at ss, tt and ff, within 0.3 % from -0.2 to +0.1 V between gate and
channel (``build/xfe/mcap``). Each cs became two such devices of
cs / 45.1 aF fins (2660 in CTLE 1, 3103 in CTLE 2), so the zero follows
rscale and the device corner only. The pulse deck gave the h0 below, beside
an ideal capacitor that follows no corner (``build/xfe/trials/fringe`` and
``fixc``, schematic).

=========================== ====== ====== ====== ========= ========== ==================
h0 at the slicer input (mV) tt     ss     ff     ss_rc_low ff_rc_high ratio to ss, to ff
=========================== ====== ====== ====== ========= ========== ==================
design of note 1.8          48.9   48.9   42.1   26.3      74.2       0.538, 1.76
overlap capacitance         48.9   45.2   47.0   27.2      71.6       0.602, 1.52
ideal fixed capacitor       48.9   46.4   45.6   27.8      69.5       0.599, 1.52
=========================== ====== ====== ====== ========= ========== ==================

The overlap narrows the ratios as far as an ideal capacitor does, but the
crossings themselves moved little. h0 fell by 3.5 % at ff with R and C at
1.15 and rose by 3.4 % at ss with R and C at 0.85, while ss lost 7.6 % and
ff gained 11.6 %. At the locked corners cscale had set the zero lower at
ss and higher at ff, which made up for the device corner, and the overlap
gives that up. tt is unchanged to 0.1 mV.

1.12 Overlap capacitance with CTLE 2 at 78 fins
-----------------------------------------------

The reach on the model eye at ff with R and C at 1.15 needs h0 and h1 about
6 % smaller (note 9.5), and the overlap capacitance alone gave 3.5 %. The
third attempt kept the overlap capacitance of note 1.11 and cut CTLE 2's
pair from 84 to 78 fins, as in note 1.8. The front end's decks gave the
figures below (``build/xfe/fe/a3``, schematic).

=========================== ====== ====== ====== ========= ==========
figure (front-end decks)    tt     ss     ff     ss_rc_low ff_rc_high
=========================== ====== ====== ====== ========= ==========
gain to the slicer, DC (dB) -15.79 -16.50 -15.31 -17.89    -14.39
gain at 10 GHz (dB)         -5.55  -7.34  -4.91  -11.07    -2.31
peaking of the pair (dB)    10.24  9.17   10.39  6.81      12.09
h0 (mV)                     47.4   43.8   45.6   26.2      69.8
h1 (mV)                     -0.7   1.8    -1.4   3.5       -5.7
slicer common mode (V)      0.516  0.462  0.553  0.475     0.568
=========================== ====== ====== ====== ========= ==========

The model bench gave the figures below, against those of commit 6f028b2
(``build/model``), in ``build/xfe/model_ss``, ``model_tt`` and
``model_ff`` (schematic).

=================================== ============ ============ ============ ============ ============ ============
figure (model bench, schematic)     tt before    tt           ss before    ss           ff before    ff
=================================== ============ ============ ============ ============ ============ ============
h0, h1 at the slicer input (mV)     48.4, -2.4   46.9, -1.9   50.7, -0.3   45.4, 0.4    43.4, -0.7   47.6, -3.4
model eye height (mV), width (UI)   81.3, 0.84   78.5, 0.84   80.8, 0.85   73.0, 0.85   70.5, 0.79   77.3, 0.79
opening at 1e-12 (UI)               0.439        0.473        0.392        0.359        0.439        0.440
opening, jitter stacked (UI)        0.316        0.346        0.218        0.188        0.284        0.274
superposition error (%)             2.54         2.49         2.59         2.41         2.10         2.21
reach on the model eye, spare (mV)  64.3, 27.7   62.4, 29.3   62.0, 27.9   58.2, 30.7   57.1, 38.4   63.2, 32.1
DAC step of the eight slicers (mV)  2.82 to 3.13 2.81 to 3.12 2.76 to 3.06 2.72 to 3.02 2.92 to 3.26 2.91 to 3.25
front-end noise, weighted (mV rms)  1.64         1.61         1.57         1.52         1.69         1.67
CTLE 2 pair vds min, vdsat (V)      0.219, 0.129 0.226, 0.133 0.225, 0.154 0.234, 0.158 0.214, 0.121 0.221, 0.124
slicer input common mode (V)        0.5158       0.5164       0.4607       0.4625       0.5528       0.5533
=================================== ============ ============ ============ ============ ============ ============

Every row of the model bench holds at the three corners, and the opening
at ss keeps 0.06 UI above its 0.30 UI design target. The eye moved from
ss to ff, as in note 1.11, and ff's h1 grew to -3.4 mV. The smallest DAC
step at ss fell from 2.76 to 2.72 mV against 2.7 mV, with the slicer
common mode 1.8 mV higher.

The lane bench at ss and ff then gave the figures below
(``build/xfe/lane_ss`` and ``lane_ff``, schematic), against the CI run of
commit 141af25.

================================== ============ ============ ============ ============
figure (lane bench, schematic)     ss before    ss           ff before    ff
================================== ============ ============ ============ ============
eye height (mV), width (UI)        78.8, 0.87   71.9, 0.88   73.7, 0.87   80.9, 0.86
threshold reach, spare (mV)        77.6, 7.8    74.2, 10.2   76.2, 14.2   82.5, 7.6
PRBS-7 errors in 127 bits          0            0            0            0
margin scan against the eye (%)    7.8          5.6          19.8         21.6
scan edges, left and right (ps)    -20.9, 22.4  -23.8, 19.5  -23.0, 13.3  -24.3, 12.0
================================== ============ ============ ============ ============

The margin scan missed its 20 % row at ff. Its right edge moved from 13.3
to 12.0 ps while the transistor eye grew by 7 mV with h1 at -3.4 mV, and
the scan was within 0.2 % of its row before. Fix: none yet. The design was
not kept, and the CTLE stays as in note 1.8, because no limit may be traded
for the crossings.

The crossings are in note 9.7.

1.13 The bias start-up depended on a threshold margin
-----------------------------------------------------

The start-up device of note 1.6, two lvt fins from the reference diode into
nref, had to conduct at zero loop current and be cut off by the 56 to
161 mV that the reference diode sits under nref once the loop runs. At ss
and 0 C that margin left it too weak to start the loop (note 9.5), at ff
with R and C at 1.15 the loop started only about 150 ns after the supply
ramp and had not settled when the model bench's start-up deck read it at
300 ns (5.8 mV off the operating point), and its thermal node was the one
at which ngspice met a singular matrix in the slicer bench (note 1.9).
Fix: the start-up senses the pmos mirror's current against a 2 uA share of
the reference. With no loop current the sense node falls, an rvt inverter
lifts the gate of a 2-fin nmos that feeds nref from the supply, and once
the mirror runs the sense node sits 30 to 44 mV under vdd and the feed's
gate is at ground, the full nref under its source. Start-up decks at tt,
ss, ff and the four crossings (``build/su``, schematic) start every case,
ss at 0 C included, with 8.5 to 27 uA of feed at its peak. The feed is
off within 50 ns of the ramp's end, and vbn settles within 300 ns. Run to 1 us, the operating point at tt and at ff with R and
C at 1.15 matches the old design's to six digits, so the start-up takes no
part in it, and the supply rises by the 2 uA of the sense branch.

2. Channel and link tools
=========================

2.1 Channel ladder too slow in transient
----------------------------------------

Skin and dielectric branches in every 2.5 ps cell gave about 15,000
elements, and a 15 ns transient of the channel alone took 181 s of one core.
The loss networks are now lumped once every four cells (10 ps). The same
transient takes 31 s, and the ladder stays within 0.15 dB of the exact line
to 20 GHz (ngspice run of the generated ladder, 15 ns).

2.2 Ladder loss too high above 10 GHz with 4 ps cells
-----------------------------------------------------

Lumped-cell dispersion cost 0.32 dB at 10 GHz and 0.78 dB at 20 GHz. Cells
of 2.5 ps bring 10 GHz within 0.01 dB and 20 GHz within 0.12 dB in the
ngspice .ac test.

2.3 Dielectric fit ripple
-------------------------

One Debye branch a decade left a ripple of 8 % in the loss tangent, about
0.2 dB at 10 GHz. Two branches a decade from 100 MHz to 100 GHz, with the
loss term weighted by 5, leave under 1 % from 1 to 40 GHz.

2.4 Eye width clipped when the scan was centred on the correlation peak
-----------------------------------------------------------------------

On a flat-topped waveform the first correlation peak sits near the start of
the open region, so a one-UI scan centred on it cut off part of the eye
(0.62 UI measured for a known 0.80 UI). The eye tool now scans two UI around
the peak first, takes the open region's middle, and scans one UI around it
(unit test ``eye_width_of_jittered_trapezoid``).

2.5 Channel eye against pulse superposition off by 2.9 %
--------------------------------------------------------

The test's pulse run stopped 2 ns after launch and dropped the connector
echo and the far tail, and the transmitter holds its last bit where the
superposition stopped. The pulse run is now as long as the PRBS run and the
last bit is continued, and the heights agree to 0.05 mV (test
``channel_eye_matches_superposition_of_its_pulse``).

2.6 Synthetic fit's h1 read 0.4 mV short of its cursor
------------------------------------------------------

The hand-made pulse was built from raised-cosine cursors with h1 = -4.5 mV,
but h-1 of 3.5 mV moves the largest sample 1 ps early, and h1 read one UI
after it was -4.12 mV. The cursor is now -4.9 mV, which reads -4.52 mV at
the sampled peak, and the file's h0_mv and h1_mv are read the same way
(``build/model_core/make_synthetic.py``).

2.7 Jitter test counted 27 % more errors than expected
------------------------------------------------------

A flat bit sampled every 0.1 ps ramps between its last sample and the next,
so its edges sit half a step (0.05 ps) early. At 2 sigma of random jitter
that moved the expected share of lost samples from 2.3 % to 2.9 %. The test
now takes the edge 0.95 ps from the sample (test
``model_transmit_jitter_off_and_on``).

2.8 h1 misread when it exceeds h0
---------------------------------

The model reads the main cursor at the largest pulse sample, so a pulse
whose h1 exceeds h0 gives its h1 as the main cursor and the next cursor as
h1. The statistical eye and ``set_h1_mv`` then work on the wrong cursor.
Fix: none. The channel's h1 is under 5 mV, and the model's DFE test gives
its thresholds as DAC codes (test ``model_dfe_branch_survives_a_large_h1``).

2.9 The opening at 1e-12 stacked the random jitter on a span already at 1e-12
-----------------------------------------------------------------------------

The statistical eye took the span where ISI and voltage noise give 1e-12 and
then subtracted 2 x 7.03 x 0.01 UI of random jitter and 0.05 UI of
sinusoidal jitter, so two independent tails sat at 1e-12 at one instant. It
also sampled the pulse at an instant while the front end's noise was
weighted by the slicer's window, used the ideal h1 and no slicer offset, and
charged 0.7 x INL for centring where the logic trains real codes. The eye
now averages the voltage error rate over the transmit jitter's density
(Gaussian and arcsine) at each sampling time, filters the pulse by a box of
the slicer's integration time centred on the sampling instant, sets each
slicer's threshold from its trained DAC code, and takes each phase's span
about its own centre less twice the distance of its trained sampling time,
never less than the largest interpolator step within two codes. The fit
carries the integration time as ``integration_ps``. On the fits of the CI
run of commit 014e1f0 trained through ``miyori-link train`` (model,
``build/eye/noise_fit``) the opening is 0.225 / -0.180 / 0.326 UI at tt / ss
/ ff against a stacked figure of 0.059 / -0.327 / 0.156 UI, which is still
printed beside it as ``opening_stacked_ui``. With the slicer's noise set to
2.0 mV it is 0.435 / 0.228 / 0.458 UI (``build/eye/noise_2.0``). At ss there the
trained codes sit 4.5 to 5.0 ps from each phase's centre, which costs 0.18
to 0.20 UI (tests ``statistical_eye_*``).

2.10 The h1 setting reshaped the pulse between its cursors
----------------------------------------------------------

``set_h1_mv``, which sets h1 for the logic bench's cases and
``miyori-link train --h1-mv``, added a triangle one UI wide each side of
the h1 cursor. Only the sample one UI after the peak moved by the change,
and at every other sampling time h0 and h2 moved as well, so +10 mV of h1
opened the ss fit to 0.350 UI where a flat +10 mV gave 0.131 UI. Fix: the
change is added flat over the UI centred on the h1 cursor, held beside the
samples and summed exactly by the pulse, the step response and the slicer's
window, so that h1 alone moves at every sampling time within half a UI of
the peak. A flat edit written onto the 1 ps grid would ramp its edges into
h0 and h2 (tests ``model_set_h1_is_flat*``).

2.11 No model test depended on the slicer's aperture
----------------------------------------------------

Every model test used an aperture of 0 or one the result did not depend on,
so a doubled aperture in the trained sampling time passed all 502 tests,
while the ss fit's apertures are 7.6 to 7.8 ps. Fix: a lane model test and
a statistical eye test on fits with a 7.7 ps aperture, and one with 6.7 and
8.7 ps on one phase, whose answers are worked by hand. A slicer record with
a field too many was already refused, and every fixed-length record now has
a test of it.

2.12 The estimate left out the receiver's own clock jitter
----------------------------------------------------------

The statistical eye convolved the transmit jitter only, while clk_rx and
the interpolator add random jitter at the slicer clock that ngspice's
silent transient does not show. Fix: the model bench measures that jitter
at each corner with seeded device noise in transient (note 4.9), the fit
carries it as ``clock_jitter_ps``, and the statistical eye adds it in power
to the transmit random jitter before the sinusoidal jitter's density is
convolved. The stacked bound takes both random terms in power too. The
bit-by-bit model that trains the logic leaves it out, so the trainings'
random draws are unchanged.

2.13 A gain code's h1 read 0.14 mV from the bench's own at the reference code
-----------------------------------------------------------------------------

The first rule for the cursors of a gain code took h0 at the largest sample
of that code's pulse and h1 one UI later. At the reference code it gave h1
of -1.572 mV where the bench's pulse figures read -1.429 mV, with h0 equal
to the µV (model bench at tt, ``build/model_tt``, commit 1a7bc8a,
schematic). The fit samples the pulse every 1 ps, while ``miyori pulse``
finds the peak on the finer wave, and h1 sits on a slope of about 0.3 mV a
ps. Fix: the cursors of a code are the fit's own moved by the change of the
largest sample, and of the sample one UI after it, from the fit's pulse to
the code's, so the reference code keeps the bench's figures and the other
codes carry the same grid.

2.14 A figure read where present ended its loop with a failure
--------------------------------------------------------------

The loop that prints the CTLE headroom figures where the front-end run has
them first ended each pass with ``value=$(figure ...) && echo``. The last
pass, with its figure absent, left the loop with status 1, which stopped a
test copy of the block under ``set -e`` (a scratch check, no bench run).
Fix: the pass is an ``if`` without an ``else``, whose status is 0.

3. Slicer, DAC and DFE select
=============================

3.1 NAND latch straight on the StrongARM outputs held its old state
-------------------------------------------------------------------

Both outputs dip together to about 0.45 V before the latch regenerates,
which half-switches the NAND gates, and their moving outputs fed back onto
outn and outp through the Miller capacitance. The memory exceeded 10 mV, so
a +-10 mV input alternating every cycle gave q = 1 every cycle. Skewed
inverters now buffer the outputs, and the output latch loads outn and outp
only with pmos gates that stay nearly off through the dip
(``build/phase_dev/tb1.sp``, tt).

3.2 NOR latch behind the buffers was too slow
---------------------------------------------

The rising q went through a buffer and two NOR gates, 27.8 ps clock to q at
tt. q is now set directly by a pmos on outn and reset through the buffered
outp, with weak keepers, for 20.9 ps (``build/phase_dev/tb2.sp``, tt).

3.3 DAC step varies with corner and common mode
-----------------------------------------------

The trim pair's gain is half the main pair's only when its gate common mode
(0.714 vdd) equals the input's. At a 0.50 V input the step is 2.47 mV at ss
and 3.64 mV at ff, and at the CTLE 2 output common mode it falls to about
2.3 mV at ff, a reach of about 74 mV against the 87 mV of the threshold
budget (``build/phase_dev/trip_ff``). With the trim common mode fixed at
0.714 vdd the eight lane slicers gave 2.73 to 3.00 mV at tt, 3.10 to
3.36 mV at ss and 2.29 to 2.55 mV at ff (``build/me/lane_tt``, ``lane_ss``,
``lane_ff``).

Fix: each trim node now has a pull-up to vdd (31.6 kohm) and a sink of two
stacked fins biased from the CTLE tail bias, a scaled replica of the CTLE 2
load, against an R-2R ladder of 80 kohm. The sink's current tracks the tail
current within 2 % over the corners, so the trim common mode follows the
slicer input to +1.5, +13 and -13 mV at tt, ss and ff, where the fixed
divider missed by -7, +26 and -41 mV. The remaining error comes from the
ladder's pull towards vdd/2, and it partly offsets the step's own scaling
with vdd. The eight lane slicers' steps are now 2.88 to 3.15 mV at tt,
2.90 to 3.15 mV at ss and 2.78 to 3.06 mV at ff at the lane's common mode
(schematic, trip runs ``build/dac/v2``).

3.4 Code 32 was not zero at the DAC output
------------------------------------------

One-fin bit drivers in series with the 200 kohm legs left the two ladders
1.8 mV apart at code 32. Two-fin drivers bring the input-referred error to
-0.46 mV at tt (``build/phase_dev/dacp2.sp``).

3.5 Select and latch took 21 to 24 ps at ss
-------------------------------------------

Minimum-size gates loaded by the next select and the demux were too slow.
The aoi22 is now 5 and 4 fins, the pass gate 3 and 4, and the output
inverter 5 and 5, for 18.2 and 19.4 ps at ss (``build/phase_dev/sel_ss.sp``).

3.6 Offsets bench stopped on a singular-matrix warning
------------------------------------------------------

With 16 slicers in one deck, gmin stepping met a singular matrix and then
completed, and the shared log check refused the run. The slicer bench now
accepts that warning only inside a gmin stepping that completes
(``build/phase_dev/off32_ff``).

3.7 Calibration can stop one code short
---------------------------------------

Where a code's threshold lies within about 1 mV of zero, the slicer's memory
of its last decision (0.8 mV at tt, 1.7 mV at ss) decides the step, so the
residual reaches 3.2 mV. This is within the 8 mV limit and was left as it is
(``build/phase_dev/off32_tt``).

3.8 Aperture search failed on a slicer with a large offset
----------------------------------------------------------

The lane's trip-point run for slicer dn0 (offset -21 mV) stepped its data
edge between -20 and +20 mV around zero, never crossed the slicer's trip
point and stopped with no aperture found (``build/me/lane_tt/trip/dn0``).
The edge now steps around the slicer's own trip point, and the same slicer
gives 2.36 ps (``build/me/trip2``).

3.9 Slicer noise, first trial: the core three times wider
---------------------------------------------------------

Every device of the StrongARM core was made three times wider (input pair
12 fins, trim pair 6, tail 24, latch nmos 9, latch pmos and output
precharge 6, dp and dn precharge 3), which keeps the integration gain and
raises the integrating capacitance. The buffers and the output latch are
unchanged. The model bench gave the figures below, with the slicer noise
from the lane's own estimate and the opening at 1e-12 from the model
(``build/slicer_noise/a1_tt``, ``a1_ss`` and ``a1_ff``).

====== ============ ============ =========== ============= ========
corner slicer noise total noise  width, ISI  opening       training
       (mV rms)     (mV rms)     and noise   at 1e-12 (UI)
====== ============ ============ =========== ============= ========
tt     2.67         3.70         0.47        0.180         done
ss     3.44         4.18         0.06        -0.268        fail, 3
ff     2.16         3.36         0.42        0.114         done
====== ============ ============ =========== ============= ========

The same estimate gives 4.25, 5.48 and 2.87 mV for the present slicer at
tt, ss and ff (``build/slicer_noise/quick/r_k1_*``). With the slicer noise
set to 0.1 mV in the same fits, the model opens 0.156 UI at ss, where
training still ends in fail at the fine phase scan, and 0.154 UI at ff
(``build/slicer_noise/sens_ss`` and ``sens_ff``). The ss and ff corners are
therefore held by the front end's ISI and noise, and no slicer reaches
0.15 UI there. At tt this slicer meets the opening. The ss fit of this
slicer also fails training with the rx_logic of this change at 0.1 mV of
slicer noise (cause 3, fine phase scan), while the present slicer's ss fit
trains to done with 5.9 mV of total noise (``build/me/lane_ss``), which is
not explained yet. With the slicer of note 3.13 the fits of the CI run of
commit 391b8ba train to done at every corner with their own noise and with
the slicer's noise set to 0.1 mV (model, logic bench cases
train_CORNER_quiet_slicer on those fits, ``build/logic_391b8ba.log``), so
the failure is gone with that slicer. The fits of the three-times core are
no longer at hand, and its cause was not found.

The DAC step at the lane's common mode is 2.82 to 3.16 mV at tt, 3.29 to
3.64 mV at ss and 2.31 to 2.62 mV at ff. The present slicer gives 3.10 to
3.36 mV at ss (``build/bench/lane_ss``) and 2.38 mV at ff without
mismatch, so the corner spread of note 3.3 is unchanged and the step misses
3 mV +-10 % at ss and ff with either slicer.
Clock to output behind the trip bench's clock at ss is 25.6, 24.0 and
22.6 ps at 2, 5 and 10 mV of overdrive, against 32.9, 30.6 and 28.6 ps
before (``build/slicer_noise/quick/r_k3_ss``, ``r_k1_ss``). In the lane
each interpolator output drives 84 fins of slicer clock gates in place of
28. The slicer bench gives a residual of 3.31, 2.44 and 4.19 mV at tt, ss and
ff after calibration, and at most 38.7 mV before trim, over 32 seeds
(``build/slicer_noise/a1_slicer_tt``, ``a1_slicer_ss`` and ``a1_slicer_ff``).

3.10 Slicer noise, second trial: a weaker tail
----------------------------------------------

A longer integration at a lower overdrive raises the gain per unit of
current. With the tail at 12 fins under the wider pair of note 3.9, the
gain at ss rose from 1.93 to 2.08 and the integration from 3.4 to 5.3 ps,
but the charge that the integrating nodes give up fell to 1.29 fF, so the
estimate rose to 3.65 mV rms, and clock to output at 2 mV grew to 28.8 ps.
A core four times wider with the tail equal to the pair gave 3.26 mV
(``build/slicer_noise/quick/r_v2a_ss`` and ``r_v2c_ss``). Fix: the tail
stays at twice the pair.

3.11 Slicer noise, third trial: higher latch threshold and a wider core
-----------------------------------------------------------------------

Regular-threshold latch nmos let dp and dn fall further before the latch
takes over. At ss the gain rose to 2.22, the noise estimate fell only to
3.33 mV rms and clock to output at 2 mV grew to 30.5 ps
(``build/slicer_noise/quick/r_v3_ss``). A core four times wider than today
gave 2.37 mV at tt and 3.07 mV at ss (``r_k4_tt``, ``r_k4_ss``). In the
fits of note 3.9 these give a model opening of 0.190 UI at tt and
-0.238 UI at ss (``build/slicer_noise/hybrid``), at 4/3 of the clock load.
Fix: none in this change. The core three times wider of note 3.9 is the
candidate, but it is not taken into the lane, because it leaves ss and ff
short of the opening, its ss fit fails training, each interpolator buffer
would drive three times the clock load, and the lane and phases benches
have not been run with it. The opening stands in ``signoff/pending``.

3.12 The latch adds about as much noise as the input pair
---------------------------------------------------------

A second measurement injects seeded channel noise into up0's devices in
transient and fits the spread of 120 decisions at four input levels
(``benches/lane/slicer_noise_transient.sh``). It gives 6.58, 9.12 and
6.06 mV rms at tt, ss and ff, with standard errors of 0.87, 1.23 and
0.82 mV, against the estimate's 4.29, 5.32 and 3.15 mV (schematic,
``build/noise/c_tt``, ``c_ss`` and ``c_ff``). Other seeds gave 5.23 mV at
tt, and samples at half the spacing gave 6.79 mV (``build/noise/seed_tt``,
``fine_tt``). With noise in the input pair, the trim pair and the dp and
dn precharge devices alone, which is what the estimate counts, the
measurement gives 4.86 mV at tt and 5.03 mV at ss, in line with the
estimate. The tail, the latch and the output precharge devices alone give
4.19 mV at tt and 5.93 mV at ss (``build/noise/split_pair_tt``,
``split_latch_tt``, ``split_pair_ss`` and ``split_latch_ss``, standard
errors of 0.66 to 0.85 mV). The two parts add in power to about the whole.
With 5 mV rms of known noise on the input and every device silent the
measurement returned 4.94 mV (``build/noise/known_tt``).

At an integration gain of about 2 the latch's own noise reaches the input
divided by that gain alone, and the estimate leaves the latch out. Fix:
none yet. The lane bench now feeds the larger figure to the fit
where the two differ by more than 30 %, which is the transient figure at
every corner in these runs. At tt the margin is about two standard errors,
so another seed can hand the fit back to the estimate there. A higher
integration gain lowers the latch's share in proportion, so the slicer's
redesign is judged on the transient figure against the 2 mV budget.

3.13 Slicer noise, fourth trial: capacitance on dp and dn with a wider core
---------------------------------------------------------------------------

The trials of notes 3.9 to 3.11 widened the core and added no capacitance to
dp and dn. Capacitance there lengthens the integration at a nearly fixed
gain, and width raises the capacitance at a fixed integration time, at the
cost of clock load on the interpolators and gate load on CTLE 2. The
capacitance was therefore sized against the DFE window at ss with doubled
wires, and the rest of the noise was taken from width.

Each trial ran the lane's noise estimate (``benches/lane/slicer_noise.sh``)
and a clock-to-output deck at ss. In that deck q crosses vdd/2 after the
clock's 50 % point, with 2 or 5 mV at the input and its sign alternating
each cycle, and the slower of the two q edges is given. The deck was run
again with doubled wires, and the candidates went through the phases bench
with doubled wires. In the table below k is the core's width against the
first slicer (input pair 4k fins, trim pair 2k, tail 8k, latch nmos 3k,
latch pmos and output precharge 2k) and Cint the capacitor on each of dp and
dn before cscale, returned to vdd (note 3.13). The figures are schematic
runs at ss in ``build/slicer/q_TRIAL_ss`` and ``q_TRIAL_ss_dw``, with TRIAL
from the first column, and the windows are in
``build/slicer/p_TRIAL_ss_dw``.

======= ==== ====== ========= =========== ======== ============ ============= ==========
trial   k    Cint   precharge integration noise    clock to q   clock to q,   DFE window,
             (fF)   (fins)    (ps)        (mV rms) at 2 mV (ps) 5 mV, doubled doubled
                                                                wires (ps)    wires (ps)
======= ==== ====== ========= =========== ======== ============ ============= ==========
t0      1    0      1         4.89        5.32     34.0         39.2          31.06
k1c03   1    0.3    1         7.69        4.46     36.7         41.5          --
k1c06   1    0.6    2         10.28       3.85     40.0         44.5          25.98
k1c1    1    1.0    2         13.28       3.44     44.1         48.3          22.09
k3      3    0      3         3.40        3.32     27.0         --            --
k3c3    3    3.0    6         12.78       2.01     37.9         39.7          --
k3c35   3    3.5    6         14.08       1.93     39.8         41.5          28.98
k3c4    3    4.0    6         15.38       1.86     41.6         43.2          27.17
k35c3   3.5  3.0    6         11.56       1.94     35.9         37.6          --
k35c35  3.5  3.5    6         12.76       1.87     37.5         39.2          --
k35c4   3.5  4.0    6         13.86       1.80     39.1         40.7          29.72
k4c2    4    2.2    8         9.13        2.02     32.3         34.0          --
k4c25   4    2.5    6         9.64        1.98     32.9         34.6          --
k4c3    4    3.0    6         10.64       1.89     34.3         36.0          34.36
k5c2    5    2.0    6         7.50        1.98     30.0         31.6          --
k5c25   5    2.5    8         8.59        1.87     31.2         32.8          --
======= ==== ====== ========= =========== ======== ============ ============= ==========

The noise estimate follows mainly the total capacitance of dp and dn, and
the window falls by about as much as clock to output at 5 mV rises.
Capacitance alone breaks the window first: 1 fF gave 3.44 mV and a window of
22.09 ps, and 0.6 fF, which left 25.98 ps, reached only 3.85 mV. At 3 and
3.5 times the width, about 4 fF is what the window allows with a few ps to
spare. The k4c3 core keeps more of the window, at 10 % more clock load and
14 % more CTLE 2 gate load than k35c4. Trial t0 is the slicer before this
change (``build/slicer/t0_ss`` and ``t0_ss_dw``), and k1c03 to k1c1 keep its
devices apart from the precharge.

Fix: the core is k35c4, 3.5 times the first (input pair 14 fins, trim pair
7, tail 28, latch nmos 10, latch pmos and output precharge 7), with 4 fF
times cscale on each of dp and dn and a six-fin precharge of dp and dn,
about 27 ps on that node at ss, which leaves dp within 1 mV of vdd at the
next edge. Each slicer clock takes 2.9 fF at tt against 0.75 fF before, from
the charge of a clock edge (``build/slicer/clkload``), so each interpolator
output drives about 4.3 fF more. The interpolator's output buffer was scaled
by 1.5 (6 and 15 fins), and the pi bench's load on its output rose from 10
to 14.5 fF. The table below gives the schematic figures of the new slicer.
The noise estimate ran on sign-off's header and netlist of the phases runs
(``build/slicer/n_tt``, ``n_ss`` and ``n_ff``), and the other figures come
from sign-off's block benches in ``build/slicer/f_BENCH_CORNER``, with
doubled wires in ``f_phases_CORNER_dw`` and the pi bench at ss in ``pi_ss``.
The DAC step from codes 16 to 48 is taken from the trip runs of the dac
bench. The figures in parentheses are those before the change, from the
datasheet, section 6.2, for the block benches, and from trial t0 and
``build/slicer/base_kick_ss`` for the noise, the doubled-wire window and the
aperture delay.

=========================================== ======== ============== ============== ==============
figure                                      unit     tt             ss             ff
=========================================== ======== ============== ============== ==============
slicer noise estimate                       mV rms   1.59           1.81 (5.32)    1.49
integration time, gain                      ps       9.13, 1.77     13.86, 1.61    5.92, 1.86
aperture delay (kickback bench)             ps       5.15           7.78 (3.68)    2.99
DFE window                                  ps       56.45 (58.5)   41.34 (46.1)   60.97 (61.0)
DFE window with doubled wires               ps       50.52          29.72 (31.06)  61.31
kickback at the input                       mV       3.30 (1.50)    2.35 (1.35)    4.54 (1.61)
kickback at the next sampling instant       mV       1.46           0.45           2.16
kickback, common mode                       mV       7.38           6.12           6.69
residual offset after calibration, of 32    mV       3.19 (3.06)    2.94 (3.19)    3.19 (3.31)
DAC step of the eight slicers, 16 to 48     mV       2.94 to 3.11   2.87 to 3.05   2.98 to 3.15
single-code DAC step of the eight slicers   mV       1.95 to 3.20   1.67 to 3.16   2.06 to 3.24
interpolator INL                            ps       1.90 (1.91)    4.13 (3.81)    3.58 (3.70)
pi0 falling-edge period over code steps     ps       194.9 to 204.7 192.4 to 207.4 194.8 to 205.3
clk_word period over code steps             ps       795.0 to 804.4 793.5 to 805.5 794.8 to 805.2
=========================================== ======== ============== ============== ==============

Every row of these benches is met at the three corners, with no wrong
decision in the phases bench and no edge fault of the interpolator. The
kickback rose with the pair's width to 4.54 mV at ff against the 5 mV limit,
and the interpolator's INL at ss rose from 3.81 to 4.13 ps. The input pairs
of the eight slicers put 112 fins of gate on each CTLE 2 output in place of
32, so the slicer-load stand-ins of the front-end decks grew from 6 to 21
fins each. The front end's pulse with them gave h0 of 50.39, 44.72 and 42.14
mV at tt, ss and ff, against 50.67, 44.92 and 42.45 mV with the old
stand-ins (``build/slicer/fe_new_CORNER`` and ``fe_old_CORNER``). The
aperture delay at ss doubled.

The transient measurement of note 3.12, which also counts the latch, gives
2.63, 3.58 and 2.68 mV rms for this slicer at tt, ss and ff, with standard
errors of 0.35, 0.49 and 0.36 mV (schematic, ``build/noise/k35c4_tt``,
``k35c4_ss`` and ``k35c4_ff``), against 6.58, 9.12 and 6.06 mV before. It
feeds the fit at every corner, and the slicer misses the 2 mV budget by
that measurement. The latch's share still falls only with the integration
gain, 1.61 to 1.86 here. On the fits of the CI run of commit 014e1f0 with
these noise figures and integration times in place of the old slicer's, the
model opens 0.389, 0.044 and 0.394 UI at tt, ss and ff (model,
``build/noisefit2``), where ss loses 0.18 to 0.20 UI to the trained codes'
distance from each phase's centre (note 2.9).

3.14 The slicer noise estimate missed capacitance to the slicer's ground
------------------------------------------------------------------------

The estimate takes the capacitance of dp and dn from the charge that the
slicer's own ground source delivers up to the end of integration. The charge
that the pair takes from a capacitor between dp and the slicer's vss returns
to that capacitor through the same ground and never passes the source. With
2.2 fF times cscale on each node to vss, the estimate read 2.61 fF and 2.83
mV rms at ss, and with the same capacitors to vdd it read 5.14 fF and 2.02
mV on the same waveforms, a gain of 1.759 over 9.13 ps
(``build/slicer/q_k4c2g_ss`` and ``q_k4c2_ss``). Fix: the integrating
capacitors return to vdd. The wire load of dp and dn and the junctions of
the pair and the latch nmos still return to vss, so the estimate reads high
by their share, as it did for every slicer before.

3.15 Slicer noise, fifth trial: lvt pairs and an rvt latch at the old widths
----------------------------------------------------------------------------

The input and trim pairs of note 3.13 were made lvt and the latch nmos rvt,
with the widths, tail and precharge unchanged, and the capacitance on dp and
dn was stepped down. Each trial ran the lane's estimate for the gain and the
integration time, the transient measurement for the noise with up0's
mismatch, and the clock-to-output deck of note 3.13 at ss and the lane's
0.449 V common mode. The transient runs of this note counted 120 decisions
at 1.5 and 3 placement sigmas. The table below gives the schematic figures
in ``build/sl/t/TRIAL_ss``, with the slicer of note 3.13 as ``base``.

===== ====== ====== =========== ============== ============ ==============
trial Cint   gain   integration noise          clock to q   clock to q,
      (fF)          (ps)        (mV rms)       at 2 mV (ps) 5 mV, doubled
                                                            wires (ps)
===== ====== ====== =========== ============== ============ ==============
base  4.0    1.61   13.86       3.58 +- 0.49   41.8         42.6
a     4.0    2.09   18.26       2.69 +- 0.35   52.0         51.4
c2    2.0    2.21   11.66       2.74 +- 0.36   43.2         43.1
c1    1.0    2.34   8.16        4.29 +- 0.58   39.1         39.2
===== ====== ====== =========== ============== ============ ==============

The gain stayed below 2.5 at every capacitance, and the noise rose as the
capacitance fell. The tail of twice the pair holds the pair's overdrive
high, so its gm/ID stays low. The base slicer's doubled-wire window is
29.72 ps in the phases bench (``build/sl/ph0_ss_dw``), which trial a, 8.8 ps
slower, cannot give. Fix: a weaker tail (note 3.16).

3.16 Slicer noise, sixth trial: the tail equal to the pair
----------------------------------------------------------

With the tail at 14 fins, equal to the pair, the pair works at a lower
overdrive. From here the transient runs counted 300 decisions, at 1.25 and 2
placement sigmas. The figures below are schematic runs at ss in
``build/sl/t/TRIAL_ss``, and t16c1 has a 16-fin tail.

====== ====== ====== =========== ============== ============ ==============
trial  Cint   gain   integration noise          clock to q   clock to q,
       (fF)          (ps)        (mV rms)       at 2 mV (ps) 5 mV, doubled
                                                             wires (ps)
====== ====== ====== =========== ============== ============ ==============
t14c2  2.0    2.46   15.92       2.43 +- 0.20   50.6         50.3
t14c1  1.0    2.59   11.32       2.91 +- 0.24   44.5         44.5
t16c1  1.0    2.54   10.62       3.14 +- 0.26   43.2         43.3
t14c05 0.5    2.70   8.93        3.63 +- 0.30   41.6         41.9
====== ====== ====== =========== ============== ============ ==============

The gain reached 2.5, but the noise followed the capacitance on dp and dn
and not the gain. The noise of trial c2 was split by source in transient
(``build/sl/t/c2_ss/sp_out``, ``sp_latch`` and ``sp_pair``, 120 decisions).
The output precharge devices alone, which give the output nodes' reset,
gave 2.67 +- 0.36 mV, and the tail and latch devices alone 2.46 +- 0.34 mV.
With the input pair, the trim pair and the dp and dn precharge alone, every
decision at the four levels (+-2.9 and +-5.7 mV about the trip point) went
one way, so their share is well below 1.5 mV. The output nodes and the
latch therefore set the noise, and their share fell with more charge on dp
and dn even where the gain fell with it. Fix: a wider core at a fixed
integration time (note 3.17).

3.17 Slicer noise, seventh trial: a wider core breaks the kickback
------------------------------------------------------------------

A wider core raises the charge on dp and dn at a fixed integration time.
The cores of the table below have the tail equal to the pair and the latch
and precharge scaled with it (w21c2: pair 21, trim 9, latch nmos 15, latch
pmos and output precharge 10, dp precharge 9). The figures are schematic
runs at ss in ``build/sl/t/TRIAL_ss``, with 300 decisions at 1.25 and 2
placement sigmas.

======== ====== ====== ====== ====== =========== ============== ==============
trial    pair   trim   Cint   gain   integration noise          clock to q,
         (fins) (fins) (fF)          (ps)        (mV rms)       5 mV, doubled
                                                                wires (ps)
======== ====== ====== ====== ====== =========== ============== ==============
w18c15   18     8      1.5    2.65   12.09       2.55 +- 0.21   44.0
w21      21     9      1.0    2.79   9.57        2.78 +- 0.23   40.3
w21c2    21     9      2.0    2.66   12.87       2.25 +- 0.18   44.1
w21c2r10 21     10     2.0    2.60   12.87       2.27 +- 0.18   44.2
======== ====== ====== ====== ====== =========== ============== ==============

The trim pair at 9 of 21 fins gave a DAC step of 2.64, 2.65 and 2.58 mV at
tt, ss and ff, below 2.7 mV, and 10 fins gave 2.94, 2.95 and 2.86 mV (trip
runs without mismatch at the lane's common mode, ``build/sl/t/w21c2_CORNER``
and ``w21c2r10_CORNER``). Trial w21c2r10 held the doubled-wire window at ss
at 29.97 ps (``build/sl/ph_ss_dw``) and gave 1.81 +- 0.15 and 2.29 +- 0.21 mV
at tt and ff, but its kickback at ff was 5.75 mV against the 5 mV limit
(``build/sl/kb_ff``, 2.87 mV at ss). A 19-fin core with 9 trim fins and
2 fF gave 5.17 mV at ff (``build/sl/t/w19c2_ff``). The kickback follows the
pair's width, so the width is set by the kickback at ff, and the noise
misses 2 mV at ss by about 0.5 mV with a core that the window and the
kickback allow. Fix: the 17-fin core of note 3.18.

3.18 Slicer noise, eighth trial: the core between the kickback and the DAC step
-------------------------------------------------------------------------------

The cores of the table below keep the tail equal to the pair and the latch
nmos rvt. Each was checked at ss for its gain, noise and clock to output,
at ff for its kickback (kickback bench on the same cells) and for its DAC
step (trip run without mismatch). The noise runs counted 300 decisions at
1.5 and 2.5 placement sigmas. The figures are schematic runs in
``build/sl/t/TRIAL_CORNER``.

====== ====== ====== ====== ====== ============== ============== ========== ==========
trial  pair   trim   Cint   gain   noise          clock to q,    kickback   DAC step
       (fins) (fins) (fF)   at ss  at ss          5 mV, doubled  at ff      at ff
                                   (mV rms)       wires (ps)     (mV)       (mV)
====== ====== ====== ====== ====== ============== ============== ========== ==========
w17c2  17     8      2.0    2.57   2.50 +- 0.20   47.1           4.39       2.79
w18r9  18     9      2.0    2.52   2.47 +- 0.20   46.4           4.82       2.97
w16b   16     8      2.0    2.51   2.79 +- 0.22   48.2           --         --
w16c18 16     8      1.8    2.52   2.58 +- 0.21   47.1           4.18       2.95
====== ====== ====== ====== ====== ============== ============== ========== ==========

The w17c2 core held the window at ss with doubled wires at 27.13 ps and the
kickback, but its eight lane slicers gave DAC steps of 2.62 to 2.92 mV at ff
(dac bench, ``build/sl/t/w17c2_ff/dac``), below 2.7 mV for up1, and 2.73 to
3.02 mV at ss. The step follows the trim pair's share of the fins, and a
trim pair of half the input pair centres the lane's steps in 2.7 to 3.3 mV.
The w18r9 core leaves 0.18 mV of the kickback limit at ff, and it gives the
w16c18 core's noise within one standard error. Fix: the w16c18 core, for its
margin on the kickback (the w16c18 kickback is that of the sign-off run
below). The slicer misses the 2 mV noise
budget at ss after four recorded trials of the gain levers, with 2.58 +-
0.21 mV against 3.58 +- 0.49 mV before. Its figures are given below.

The table below gives the figures of the slicer of this change at the lane's
common mode, 0.507, 0.449 and 0.566 V at tt, ss and ff. The gain, the
integration time, both noise figures, the reach and the opening come from
the model bench, clock to output from ``build/sl/t/w16c18_CORNER``, and the
other rows from sign-off's block benches, all in ``build/sl/g/BENCH_CORNER``
with doubled wires in ``phases_CORNER_dw``. All are schematic runs. The DAC
step from codes 16 to 48 is taken from the trip runs of the dac bench. The
figures in parentheses are those of the slicer of note 3.13.

=========================================== ======== ============== ============== ==============
figure                                      unit     tt             ss             ff
=========================================== ======== ============== ============== ==============
integration gain                                     2.90 (1.77)    2.52 (1.61)    3.02 (1.86)
integration time                            ps       9.68 (9.13)    14.10 (13.86)  6.44 (5.92)
slicer noise, transient, with standard      mV rms   2.06 +- 0.16   2.62 +- 0.21   2.30 +- 0.19
error                                                (2.63)         (3.58)         (2.68)
slicer noise estimate                       mV rms   1.60 (1.59)    1.87 (1.81)    1.46 (1.49)
clock to q at 2 mV                          ps       34.1           47.6 (41.8)    25.7
clock to q at 5 mV, doubled wires           ps       33.8           47.1 (42.6)    25.6
aperture delay (kickback bench)             ps       6.09 (5.15)    9.03 (7.78)    3.85 (2.99)
DFE window                                  ps       55.23 (56.45)  39.33 (41.34)  60.96 (60.97)
DFE window with doubled wires               ps       49.07 (50.52)  27.23 (29.72)  60.17 (61.31)
kickback at the input                       mV       2.59 (3.30)    2.70 (2.35)    4.18 (4.54)
kickback at the next sampling instant       mV       0.91 (1.46)    2.49 (0.45)    1.71 (2.16)
kickback, common mode                       mV       12.71 (7.38)   8.67 (6.12)    16.85 (6.69)
residual offset after calibration, of 32    mV       1.56 (3.19)    1.56 (2.94)    1.44 (3.19)
largest offset before trim, of 32           mV       38.67          37.89          38.67
DAC step of the eight slicers, 16 to 48     mV       2.87 to 3.19   2.90 to 3.22   2.77 to 3.10
single-code DAC step of the eight slicers   mV       1.90 to 3.28   1.69 to 3.33   1.92 to 3.18
threshold reach, least DAC spare            mV       64.5, 29.2     59.0, 35.6     62.2, 28.5
model opening at 1e-12                      UI       0.483          0.298          0.449
=========================================== ======== ============== ============== ==============

Every row of these benches is met at the three corners, with no wrong
decision in the phases bench. The noise misses the 2 mV budget at every
corner. The transient runs took 105, 116 and 88 CPU seconds at tt, ss and
ff, with standard errors of 7.9 to 8.1 %. The same runs on the cells of
``build/sl/t/w16c18_CORNER`` gave 2.37 +- 0.19, 2.58 +- 0.21 and 2.26 +-
0.18 mV, a second draw of the decisions. The slicer bench's largest offset
before trim, with the model's h1 and eye, reaches 82.0, 75.6 and 79.7 mV at
tt, ss and ff, with 7.0, 14.3 and 6.1 mV left of 31 of the lane's smallest
step. The estimate reads 0.63 to 0.78 of the transient figure, because it
leaves out the output nodes' reset and the latch, and it now only places the
transient run's input levels. Each slicer clock now drives 48 fins of gate
(tail and four precharge devices) against 54, and each slicer input 16 fins
against 14.

Over the common-mode range that the front end may give, 0.44 to 0.57 V, the
gain at ss is 2.48 at 0.44 V and 2.59 at 0.47 V, and at ff 3.00 at 0.54 V
and 3.15 at 0.57 V. Clock to output at ss and 0.44 V is 48.4 ps at 2 mV and
47.6 ps at 5 mV with doubled wires (``build/sl/t/w16c18_ss_cm440``,
``_cm470``, ``w16c18_ff_cm540`` and ``_cm570``). The DAC step moves with the
input common mode against the trim common mode that the DAC sets. With the
input alone moved, a slicer without mismatch gave 2.68 mV at ss and 0.47 V
against 3.07 mV at 0.449 V, and 3.52 mV at ff and 0.54 V against 2.95 mV at
0.566 V (``build/sl/t/w16c18_CORNER/trip`` and ``w16c18_ss_cm470/trip`` and
``w16c18_ff_cm540/trip``), so a front end that moves the slicer's common
mode must move the trim common mode with it.

3.19 The DAC step fell below its band with the tracking front end
-----------------------------------------------------------------

With the front end of notes 1.6 to 1.8 the slicer input sits at 0.516,
0.461 and 0.553 V at tt, ss and ff, and the trim common mode 4 to 13 mV
below it. The model bench's eight slicers then gave DAC steps of 2.64 to
2.93 mV at ss, under 2.7 mV for up1, and 2.82 to 3.15 mV at ff
(``build/model/ss`` and ``ff`` of commit 00e93ca). The step goes with the
lvt trim pair's gm, which falls about 0.6 % a millivolt as its common mode
drops against the pair's, so the pull-ups' share of the trim node's
voltage matters more than their attenuation. Trip runs of up1 at ss and up2
at ff with the pull-ups at 29k, 28k and 27k gave 2.70, 2.72 and 2.73 mV and
3.21, 3.23 and 3.24 mV, against 2.64 and 3.15 mV at 31.6k and 2.57 and 3.08
mV at 34k (``build/dacx``). The 27k pull-ups put the trim common mode about
10 mV over the slicer input's, and in the model bench the trim pair then
took the input pair's current: the integration gain at ss fell from 2.58
to 2.41 and the slicer's noise rose from 2.64 to 2.94 mV (model bench of
commit 67d0865). Fix: the ladder's legs at 148k
and 74k (74k Thevenin) with 30.8k pull-ups, which cut a code to 0.29 of
vdd/32 with the trim common mode where it was, about 10 mV under the slicer
input's. Trip runs gave 2.76 mV for up1 at ss and 3.26 mV for up2 at ff,
and the model bench of commit 6f028b2 gave 2.82 to 3.13, 2.76 to 3.06 and
2.92 to 3.26 mV at tt, ss and ff, with gains of 2.92, 2.57 and 3.06 and
openings at 1e-12 of 0.439, 0.392 and 0.439 UI (``build/model/tt``, ``ss``
and ``ff``). The step's spread over the corners follows vdd, 5 % each way,
and leaves about 2 % of the band at ss and 1 % at ff.

3.20 The DAC step left its band at the crossed corners
------------------------------------------------------

The model bench of commit 6f028b2 gave DAC steps of 2.46 to 2.74 mV at
ss_rc_low (SS, 0.665 V, 100 C, R and C at 0.85) and 2.94 to 3.31 mV at
ff_hot_low (FF, 0.665 V, 100 C, R and C at 0.85) over the eight slicers
(``build/crossed/model_*``). The step at the slicer input is the ladder's
voltage per code, times the attenuation by the pull-ups, times the trim
pair's gm over the input pair's. That ratio follows the trim common mode
against the slicer input's (called the trim offset below), by 0.66 to
0.72 % a millivolt in trip runs at tt, ss and ff with the input common mode
moved by 10 mV. Each crossing was compared with the locked corner of its
process, by operating points of the DAC at codes 16 and 48 and by trip runs
of a slicer without mismatch at the corner's input common mode. A second
trip run at each crossing moved the input common mode until the trim offset
equalled the locked corner's, which leaves the gm ratio alone. The table
below gives each term as a ratio of the crossing to the locked corner, from
schematic runs in ``build/xdac/split/CORNER``.

=========================================== ================ ================
term                                        ss_rc_low / ss   ff_hot_low / ff
=========================================== ================ ================
ladder voltage per code (vdd)               1.000            0.905
attenuation by the pull-ups                 0.992            0.993
trim offset (mV)                            0.899            1.137
                                            (-17.9 / -2.6)   (+4.8 / -12.7)
gm ratio at equal trim offset               1.004            0.991
step, codes 16 to 48 (mV)                   0.896            1.012
                                            (2.615 / 2.920)  (3.143 / 3.107)
=========================================== ================ ================

The trim offset is the largest term at both crossings. At ss_rc_low the
slicer input sits 10.8 mV higher than at ss, because CTLE 2's tail, at
0.175 V of drain, carries 9.7 uA a fin where the bias sets 12.3 uA, and the
trim common mode sits 4.6 mV lower, because the DAC's sink, a stacked
mirror of vbn at 0.45 V of drain, follows the bias current (6.17 against
4.38 uA). At ff_hot_low the ladder and pull-ups hold the trim common mode
at 0.853 vdd before the sink, so the 70 mV lower supply moves it 10.3 mV
less than the slicer input, and the slicer input's drop grows by 28.3 mV at
100 C against 21.0 mV for the sink's. That rise covers the ladder's 9.5 %
loss, and ff_hot_low misses only by its slicers' spread. The slicer's
integration gain was 2.917, 2.573, 3.090, 2.706 and 2.573 at tt, ss, ff,
ss_rc_low and ff_hot_low (``build/xdac/split/CORNER/gain``). Fix: note 3.21.

3.21 DAC step at the crossed corners, first trial: a CTLE 2 copy as the trim sink
----------------------------------------------------------------------------------

Each trim node is now pulled down by a one-fin copy of a CTLE 2 half
circuit, an lvt input device with its gate at 0.87 vdd, near CTLE 1's
output, on an lvt tail fin biased from vbn. The copy's tail sits at CTLE
2's drain voltage and gives up current at low R as CTLE 2's tail does. It
carries a whole tail fin's current, so the ladder went to 85.6k/42.8k and
the pull-ups to 18.4k, for an attenuation of 0.30 with 12.9k at the trim
node. The gate fraction and resistors were chosen from DAC operating points
at the five corners with the trip runs' law for the trim offset, which
predicted the trip runs' steps within 1 %. Gate fractions of 0.80 to 0.95,
a CTLE 1 copy as the gate, rvt and slvt input devices and stacked fins all
gave a wider spread over the corners, 1.074 to 1.16 against 1.07
(``build/xdac/var``). The bit drivers now follow the bit's weight, 4 fins
for bits 0 to 3, 6 for bit 4 and 12 for bit 5. With the old 2-fin drivers
the step from code 31 to 32 was 0.55 of the mean at ss and held the
code-step row at 1.507 mV. A 16-fin bit 5 driver gave a false operating
point at code 6 in the dac bench's levels deck at ss (xb5 at 0.05 V with b5
low), and 12 fins do not.

The table below gives the figures before and after, schematic runs. The
step of the eight slicers and the code-step minimum come from the dac bench
(``build/xdac/base_dac_ss``, ``build/xdac/a1_dac_CORNER`` and
``build/xdac/a1_crossed/dac_CORNER``), and the step of a slicer without
mismatch, the trim offset and the integration gain from trip runs and the
slicer_noise deck (``build/xdac/split`` and ``build/xdac/var/a1``). The
steps before at tt, ff and the crossings are the model bench's of commit
6f028b2.

================================= ======== ============== ============== ============== ============== ==============
figure                            unit     tt             ss             ff             ss_rc_low      ff_hot_low
================================= ======== ============== ============== ============== ============== ==============
trim offset, before               mV       -9.2           -2.6           -12.7          -17.9          +4.8
trim offset                       mV       -20.7          -6.0           -27.0          -8.6           -3.9
step without mismatch, before     mV       2.991          2.920          3.107          2.615          3.143
step without mismatch             mV       2.890          2.991          2.933          2.936          3.091
step of the eight slicers, before mV       2.82 to 3.13   2.753 to 3.058 2.92 to 3.26   2.46 to 2.74   2.94 to 3.31
step of the eight slicers         mV       2.710 to 3.027 2.814 to 3.128 2.740 to 3.082 2.762 to 3.073 2.890 to 3.250
single-code step, least           mV       2.440          2.518 (1.507)  2.511          2.411          2.679
integration gain, before                   2.917          2.573          3.090          2.706          2.573
integration gain                           3.000          2.598          3.205          2.642          2.635
================================= ======== ============== ============== ============== ============== ==============

Every step lies in 2.7 to 3.3 mV at tt, ss, ff, ss_rc_low and ff_hot_low,
with 0.4 % to spare at tt (up1) and 1.5 % at ff_hot_low (up2). The gain
rises at every locked corner, because the trim offset falls there, and it
falls from 2.706 to 2.642 at ss_rc_low, where the trim offset rises by
9.3 mV towards the other corners'. The slicer bench at ss gave a residual
offset of 1.438 mV over its 32 seeds, with 38.67 mV before trim
(``build/xdac/a1_slicer_ss``). Each DAC draws about 14 uA more at tt, about
0.08 mW for the lane's eight. The margin at tt is small, so the trim offset
was raised slightly in note 3.22.

3.22 DAC step at the crossed corners, second trial: the step centred in its band
--------------------------------------------------------------------------------

The ladder of note 3.21 went to 85.2k/42.6k and the pull-ups to 18.2k. The
attenuation stays at 0.30, and the trim node's resistance falls from 12.9k
to 12.8k, so the trim offset rises by about 1.4 mV at every corner and the
step by about 0.6 %. The table below gives the schematic figures of the dac
bench (``build/xdac/a2_dac_CORNER`` and ``build/xdac/a2_crossed/dac_CORNER``)
and the trim offset and integration gain from DAC operating points and the
slicer_noise deck (``build/xdac/var/a2``).

=========================== ======== ============== ============== ============== ============== ==============
figure                      unit     tt             ss             ff             ss_rc_low      ff_hot_low
=========================== ======== ============== ============== ============== ============== ==============
trim offset                 mV       -19.4          -4.6           -25.6          -7.3           -2.4
step of the eight slicers   mV       2.728 to 3.046 2.829 to 3.143 2.759 to 3.101 2.777 to 3.088 2.908 to 3.275
single-code step, least     mV       2.452          2.535          2.529          2.421          2.702
single-code step, largest   mV       3.090          3.201          3.141          3.164          3.356
integration gain                     2.991          2.587          3.112          2.632          2.631
=========================== ======== ============== ============== ============== ============== ==============

Every step lies in 2.7 to 3.3 mV at tt, ss, ff, ss_rc_low and ff_hot_low,
with 1.0 % to spare at tt (up1) and 0.8 % at ff_hot_low (up2). The gain
stays above that of note 3.20 at every locked corner. The slicer bench at
ss gave a residual offset of 1.562 mV over its 32 seeds, with 38.67 mV
before trim (``build/xdac/a2_slicer_ss``), and the kickback bench at ff
gave 4.107 mV against 4.18 mV before (``build/xdac/a2_kick_ff``). The copy's
tail carries 7.5 to 10.5 uA over the five corners, within 3 % of a CTLE 2
tail fin's current (``build/xdac/var/a2c``). Fix: this ladder.

3.23 The DAC step at the cold crossed corners
---------------------------------------------

The dac bench was also run at ss_cold (SS, 0.665 V, 0 C, R and C at 1.15)
and ff_rc_high (FF, 0.735 V, 0 C, R and C at 1.15), with the DAC of commit
2cfbc20 and with that of note 3.22 (``build/xdac/base_crossed/dac_CORNER``
and ``build/xdac/a2_crossed/dac_CORNER``). The table below gives the
schematic figures.

================================= ======== ================ ================
figure                            unit     ss_cold          ff_rc_high
================================= ======== ================ ================
trim offset, before               mV       -17.6            -18.0
trim offset                       mV       -25.5            -32.5
step of the eight slicers, before mV       2.505 to 2.786   2.832 to 3.143
step of the eight slicers         mV       2.454 to 2.740   2.646 to 2.957
                                           (dn1 1.892)
single-code step, least, before   mV       1.555            2.135
single-code step, least           mV       1.766            2.427
================================= ======== ================ ================

Both crossings run cold with R at 1.15, where the trim offset is lowest.
ss_cold missed 2.7 mV before and misses it after, and ff_rc_high, which met
the band before, misses it by 2 % after. DAC operating points over gate
fractions of 0.84 to 0.93, CTLE 1 copies and a diode as the gate, a partial
vbn mirror and other ladder scales gave a spread of 1.15 to 1.22 over the
three corners and four crossings, against about 1.09 that the band leaves
beside the slicers' own spread, with ss_cold always the lowest
(``build/xdac/var``).

Slicer dn1's trip point at code 16 at ss_cold is -24.95 mV against -50.15
and -45.26 mV at codes 15 and 17, in the dac bench and in a repeated trip
run (``build/xdac/chk/dn1_ss_cold_b``). An operating point of the same deck
at code 16 gives the right trim level, so the trip search starts some of
its transients from a wrong state of the bit drivers. A 16-fin bit 5
driver showed the same fault in the levels deck at ss (note 3.21). The
1.892 mV of dn1 is therefore an artefact of the search and not a step, but
the dac bench reports it. Fix: none yet.

3.24 The CTLE 2 copy as trim sink took the threshold spare at tt
----------------------------------------------------------------

The DAC of notes 3.21 and 3.22 went into the CI run of commit a47faec,
whose rows ended with one miss: threshold_spare at tt was 1.922 mV against
at least 3 mV (lane bench at tt of that run, schematic). The lane's reach
over the slicer bench's 32 seeds stays near 82.7 mV at tt, and the smallest
step at tt, 2.73 mV against 2.82 mV before, leaves 31 steps of 84.6 mV. The
step had been centred in its band across the corners and two crossings
without the reach in view, and no lane bench at tt ran on it before CI.
Fix: the DAC goes back to the design of note 3.19 (148k/74k ladder, 30.8k
pull-ups, a vbn mirror as trim sink), whose spare at tt was 4.6 mV in the
CI run of commit 141af25. A trim sink that follows CTLE 2 must also keep
the smallest step at tt over (reach + 3 mV)/31, about 2.77 mV, and the
crossings of note 3.23 stay in the pending list.

3.25 The DAC step split again with the present front end
--------------------------------------------------------

The front end of notes 9.9 and 9.10 (CTLE tails at 4 uA a fin from Nbo,
trim sinks of two stacked 2-fin devices on vbn) was split as in note 3.20,
ss_cold against ss and ff_hot_low against ff. Each condition had DAC
operating points at codes 16, 32 and 48 and a trip run of a slicer without
mismatch at its own input common mode, and each crossing had a second trip
run with the input moved until its trim offset equalled the locked
corner's. The table below gives each term as the ratio of the crossing to
the locked corner (schematic runs in ``build/split/base``).

=========================================== ================ ================
term                                        ss_cold / ss     ff_hot_low / ff
=========================================== ================ ================
ladder voltage per code (vdd)               1.000            0.905
attenuation by the pull-ups                 1.007            0.993
trim offset (mV)                            0.878            1.165
                                            (-17.2 / +2.5)   (+7.1 / -13.6)
gm ratio at equal trim offset               0.999            0.990
step, codes 16 to 48 (mV)                   0.884            1.037
                                            (2.664 / 3.015)  (3.192 / 3.079)
=========================================== ================ ================

The trim offset is still the largest term at both crossings. A 10 mV move
of the input common mode changed the step by 0.67, 0.70 and 0.67 % a
millivolt at ss, ff and ss_cold. The table below gives the operating point
behind it at all seven conditions, from the same runs. The CTLE 2 drop is
vdd less the slicer input common mode.

================================ ======== ====== ====== ====== ======= ========== ========= ==========
figure                           unit     tt     ss     ff     ss_cold ff_hot_low ss_rc_low ff_rc_high
================================ ======== ====== ====== ====== ======= ========== ========= ==========
slicer input common mode         V        0.5165 0.4582 0.5550 0.5074  0.4544     0.4635    0.5757
trim common mode, code 32        V        0.5078 0.4607 0.5414 0.4902  0.4615     0.4567    0.5533
trim offset                      mV       -8.7   +2.5   -13.6  -17.2   +7.1       -6.8      -22.4
CTLE 2 drop                      mV       183.5  206.8  180.0  157.6   210.6      201.5     159.3
trim cm under 0.853 vdd          mV       89.3   106.6  85.6   77.1    105.8      110.6     73.7
step without mismatch            mV       2.997  3.015  3.079  2.664   3.192      2.829     2.918
================================ ======== ====== ====== ====== ======= ========== ========= ==========

The pull-ups and the ladder hold each trim node at 0.853 vdd at code 32,
and the sink pulls it down through 21.75k times the resistor corner. The
sink copies the tail current, so its drop follows CTLE 2's drop in
proportion, and at about half its size it moves about half as many
millivolts. The other half becomes trim offset. From ss to ss_cold the
loop sets less tail current, CTLE 2's drop falls by 49.2 mV and the sink's
by 29.5 mV, and the trim offset falls by 19.7 mV. At 0.67 to 0.70 % a
millivolt, a step of 3.0 mV without mismatch at every condition needs a
sink drop of CTLE 2's drop less 90 to 100 mV at each of the seven
conditions, not a drop in proportion to it. The ladder sets the share
that the sink can take. It holds the node about 100 mV (half of 32 codes'
swing) under the pull-ups' level, so a larger sink needs more attenuation
and a lower trim common mode to keep the step (note 3.26).

3.26 DAC step at the crossed corners, third trial: the sink's share of the drop
-------------------------------------------------------------------------------

The trim offset was worked on through the sink and the pull-ups, and in
three runs with a 12-fin trim pair, by trip runs of a slicer without
mismatch at the seven conditions. The table below gives the steps in mV,
with the largest over the smallest (schematic runs in ``build/split``, one
folder a variant). A larger sink with larger pull-ups takes a larger share of CTLE 2's drop
and narrows the spread, but the step falls with the trim common mode, and
a sink sized back to 3.0 mV at tt gives the spread back. The 12-fin trim
pair (``t12a`` to ``t12c``) gains no spread at the same sink. Part of the
sink in rvt devices, whose current rises faster with temperature than the
tails', lifts ss_cold and lowers ff_hot_low but takes ss_rc_low down,
where vbn is 29 mV higher than at ss.

======================= ===== ===== ===== ======= ========== ========= ========== ======
pull-ups, sink          tt    ss    ff    ss_cold ff_hot_low ss_rc_low ff_rc_high spread
======================= ===== ===== ===== ======= ========== ========= ========== ======
30.8k, lvt 2+2 (base)   2.997 3.015 3.079 2.664   3.192      2.829     2.918      1.198
45k, lvt 2+2            2.460 2.454 2.469 2.216   2.521      2.197     2.445      1.147
45k, lvt 1+3            3.058 3.189 3.049 2.713   3.299      2.969     2.893      1.216
60k, lvt 1+3            2.487 2.622 2.426 2.216   2.661      2.371     2.365      1.201
45k, lvt 2+2, t12a      3.561 3.580 3.561 3.201   3.680      3.198     3.513      1.151
45k, lvt 2+3, t12b      2.716 2.640 2.713 2.487   2.683      2.286     2.792      1.222
30.8k, lvt 3+3, t12c    3.070 2.924 3.149 2.811   3.012      2.594     3.162      1.219
30.8k, lvt 1+3, rvt 1+1 3.168 3.146 3.278 2.829   3.345      2.911     3.098      1.182
36k, lvt 1+2, rvt 1+1   3.275 3.250 3.369 2.927   3.436      2.972     3.198      1.174
42k, lvt 1+2, rvt 1+1   3.107 3.064 3.165 2.792   3.198      2.744     3.055      1.166
45k, lvt 1+2, rvt 1+1   3.003 2.951 3.049 2.707   3.067      2.615     2.963      1.173
50k, lvt 1+2, rvt 1+1   2.811 2.750 2.841 2.548   2.838      2.389     2.795      1.189
======================= ===== ===== ===== ======= ========== ========= ========== ======

The sink is written as the fins of its upper and lower stacked devices,
both on vbn. The band leaves 1.09 for the spread over the conditions
beside the eight slicers' own spread of about 1.12. The 45k pull-ups with
an lvt stack of 1 and 2 fins and an rvt stack of 1 and 1 fin (same step as
the base at tt) went through the dac bench at all seven conditions. The
table below gives its figures against the present DAC, from the dac bench
(``build/dacb/base_CORNER`` and ``build/dacb/t3_CORNER``), schematic. The
step is that of the eight lane slicers from codes 16 to 48.

============================== ======== ============== ============== ==============
figure                         unit     present DAC    third trial    band
============================== ======== ============== ============== ==============
step, tt                       mV       2.823 to 3.134 2.802 to 3.162 2.7 to 3.3
step, ss                       mV       2.844 to 3.156 2.765 to 3.101 2.7 to 3.3
step, ff                       mV       2.890 to 3.232 2.829 to 3.220 2.7 to 3.3
step, ss_cold                  mV       2.509 to 2.789 2.527 to 2.853 2.7 to 3.3
step, ff_hot_low               mV       2.988 to 3.357 2.853 to 3.241 2.7 to 3.3
step, ss_rc_low                mV       2.661 to 2.963 2.438 to 2.759 2.7 to 3.3
step, ff_rc_high               mV       2.750 to 3.052 2.768 to 3.119 2.7 to 3.3
single-code step, tt           mV       1.797 to 3.233 1.767 to 3.262 1.5 to 4.5
single-code step, ss           mV       1.559 to 3.280 1.484 to 3.225 1.5 to 4.5
single-code step, ff           mV       1.925 to 3.324 1.873 to 3.403 1.5 to 4.5
single-code step, ss_cold      mV       (note 3.27)    1.553 to 2.949 1.5 to 4.5
single-code step, ff_hot_low   mV       1.756 to 3.502 1.656 to 3.486 1.5 to 4.5
single-code step, ss_rc_low    mV       1.027 to 3.122 0.899 to 2.976 1.5 to 4.5
single-code step, ff_rc_high   mV       2.074 to 3.116 2.080 to 3.185 1.5 to 4.5
============================== ======== ============== ============== ==============

The present DAC's step at ss_cold is that of the model bench
(``build/x1/ss_cold``), because the dac bench's levels there hold a wrong
operating point (note 3.27). The trial brings ff_hot_low into the band and
lifts ss_cold by 0.7 to 2.3 %, but it lowers the smallest step at tt from
2.823 to 2.802 mV, which takes from the threshold spare, at ss it gives
2.765 mV and a single-code step of 1.484 mV, under the 1.5 mV limit, and
ss_rc_low falls to 2.438 mV. Fix: none. The DAC stays as in note 3.19, and
the crossings stay in the pending list.

The law that a sink must follow was checked with ideal current sinks in
place of the vbn stack, set at each condition from the front end's
operating point, in the same trip runs. A sink drop of CTLE 2's drop less
95 mV gave steps of 2.969 to 3.162 mV over the seven conditions (spread
1.065), highest at 0.735 V. With the drop also raised by 0.1 of the
supply's rise above 0.7 V, the steps were 3.040 to 3.113 mV (spread 1.024,
``build/split/ideal`` and ``ideal2``). A sink that copies the tail current
cannot give the 95 mV less, because it follows the drop in proportion.

3.27 The dac bench's levels hold a wrong bit-driver state at ss_cold
--------------------------------------------------------------------

With the present DAC at ss_cold the levels deck gave 34.7 mV at code 36
against 17.0 and 29.0 mV at codes 35 and 37, so the dac bench reported
single-code steps of -2.939 and 9.199 mV. An operating point of code 36
alone gives the same level with xb1 at 0.050 V and bp1 at 0.657 V while
b1 is low, a wrong state of bit 1's driver (``build/dacb/chk36``). Note
3.21 met the same state in bit 5's driver at ss, and note 3.23 in the trip
search at ss_cold. In the same run dn1's trip point at code 48 is 50.05 mV,
so its step reads 3.088 mV where the model bench gives 2.655 mV
(``build/dacb/base_ss_cold``, ``build/x1/ss_cold``). Fix: none yet. The
dac bench's figures at ss_cold are read only with the levels checked for
a monotonic ladder.

The same bench gives a single-code step of 1.027 mV at ss_rc_low, from
code 31 to 32, where the trim levels step by 2.26 mV against about 6.1 mV
elsewhere (``build/dacb/base_ss_rc_low``). This is the step that note 3.21
traced to the 2-fin bit drivers, and it is 1.559 mV at ss.

4. Clock path
=============

4.1 Interpolator decode shorted to the output buffer
----------------------------------------------------

The output buffer nets and the Gray-to-binary decode nets shared the names
b1 and b2 inside pi, so the decode drove the buffer and the weights came out
in pairs of equal codes with 20 to 40 ps jumps. The buffer nets were renamed
(``build/clock_dev/ph_tt``).

4.2 Operating point of the interpolator bench did not converge
--------------------------------------------------------------

The dynamic nodes of the true single-phase flip-flops have no DC path while
the clock is static, and gmin and source stepping failed with one
interpolator in the deck. The phase and demux benches start with uic from
0 V, which is also the power-up case that the registers and div4 must
survive (``build/clock_dev/ph1``).

4.3 Interpolator INL above the 3 ps design target at ss and ff
--------------------------------------------------------------

Faster receiver edges at ff overlap less, and the curve in each quadrant
turns S-shaped. The registered interpolator gave 3.13 ps at ss, 3.53 ps at
tt and 5.87 ps at ff (``build/clock_dev/ph_*``). The registerless cell with
the same 8 fF on the mixing node gave 3.74 ps at tt and 6.09 ps at ff, with
steps up to 6.7 ps (``build/pi/so_tt2``, ``build/pi/so_ff1``).

A larger capacitor on the mixing node delays its crossing until both inputs
have switched, which straightens the curve at ff. On the rising-code deck
alone, 12, 16, 24, 32 and 40 fF gave 5.25, 4.67, 3.57, 2.77 and 2.12 ps at
ff. At ss the same capacitor rounds the node towards a sine, whose phase
follows the arctangent of the weights, so 8, 16, 24 and 32 fF gave 3.11,
3.83, 4.92 and 5.85 ps there, and 32 fF lost a step (``build/pi/exp``).
Mixer devices of the slvt flavour change less in drive from ss to ff, and
with 32 fF they gave 3.80 ps at ss and 3.70 ps at ff on the same deck. The
mixer now has slvt devices and 32 fF, and the bench gives INL of 1.91 ps at
tt, 3.82 ps at ss and 3.70 ps at ff (``build/pi/so_tt5``, ``build/pi/so_ss4``,
``build/pi/so_ff4``). The specification's 8 ps at ss is met. The design
target of 3 ps is met at tt only, because the best capacitor at ff is
several times the best at ss while the inputs stay 50 ps apart.

4.4 Word periods of the curve decks held two code steps
-------------------------------------------------------

The first glitch bench took clk_word's period from every deck. The curve
decks stepped the code every 500 ps and the moves between the swept codes
came every 412.5 ps, so one clk_word period held two steps of one sign, and
the bench printed word periods of 789.4 and 810.4 ps at tt with no edge
fault (``build/pi/so_tt1``). The logic moves at most one bit a clk_word
cycle. The curve decks now hold each code for 900 ps (4.5), and each swept
step runs in a deck of its own, in which the code only swings between two
neighbours, so no clk_word period holds more than one step.

4.5 Phase measured before it settled at ss
------------------------------------------

With 32 fF the mixing node at ss does not reach the rail in a half period,
so after a code step the phase settles over about three periods. Measured
300 ps after each step, the curves stepped up and stepped down were 1.38 ps
apart and INL read 4.68 ps (``build/pi/so_ss2``). Measured 300, 500, 700
and 900 ps after the step, they were 1.4, 0.4, 0.1 and 0.1 ps apart, and
INL settled at 3.81 ps (``build/pi/settle``). The curve decks now hold each
code for 900 ps and measure it from 700 ps, in six decks instead of two,
which made the bench about a third longer.

4.6 Slow mixer inputs rounded the mixing node towards a sine
------------------------------------------------------------

With 32 fF on the mixing node the pi bench gave INL of 1.93, 3.81 and
3.63 ps at tt, ss and ff (CI run; ``build/pi/base_ss`` repeats 3.81 ps at
ss). In every quadrant the steps were smallest at its two ends and largest
near its middle, the shape of two sines 90 degrees apart. A static code-8
deck at ss showed ci rising for the whole 100 ps half period without
reaching the rail, and mix swinging only from 0.21 to 0.45 V
(``build/pi/var/base/probe_ss_8``). The mixing node integrates the cells'
currents, and the integral of two square currents 50 ps apart crosses its
mean exactly in proportion to the weights, while the integral of two
triangles does not.

The receiver driver now has 6 fins, so that the mixer gates rise in 46 ps
at ss and 25 ps at ff (10 to 90 %), and the mixing node has 96 fF. Fast
inputs and the larger capacitor moved the node's centre away from the
output buffer's threshold (0.326 V at ss, 0.351 V at ff), so the pull-up
enable devices have 2 fins. With 1-fin enables and 64 fF the ss node swung
from 0.16 to 0.31 V and the output stopped (``build/pi/var/A64/probe_ss_8``).
The larger capacitor also kept its power-up charge past the first
measured code of a deck. At ss with 96 fF code 44, the first of its deck,
read 2.36 ps off the line against 0.85 and 0.73 ps for its neighbours, and
with two 20 k and two 8 k resistors tying the node to vdd/2 it read 1.59
and 1.38 ps. The interpolator has the 8 k pair. Notes 4.7 and 4.8 give the
select buffers and the resistor value.

The trials below were run with the curve-only form of the pi bench, which
takes the rising-code decks alone, so their edge-fault and period figures
leave out the falling-code decks and the swept steps. Each folder is
``build/pi/var/TRIAL/curve_CORNER``. Trial B has the 6-fin driver and the
2-fin pull-up enables, C adds the select buffers of note 4.7, D adds two
20 k resistors to vdd/2, G two 8 k and H two 4 k. The number is Cmix in fF.

===== ====== ==== ============ ===== ===== ====== ============== ==============
Trial Corner INL  Steps        Mono- Turns Edge   Fall period    Word period
             (ps) (ps)         tonic       faults (ps)           (ps)
===== ====== ==== ============ ===== ===== ====== ============== ==============
B48   ss     1.76 2.38 to 3.51 64    1     0      198.5 to 205.6 798.2 to 806.4
B48   ff     4.22 1.70 to 4.60 64    1     0      199.5 to 205.4 799.7 to 805.1
B64   ff     3.34 2.00 to 4.20 64    1     0      199.2 to 205.1 799.1 to 804.5
B80   ff     2.69 2.25 to 4.00 64    1     0      198.9 to 205.2 799.0 to 804.4
C80   tt     0.92 2.46 to 3.40 64    1     0      198.8 to 205.3 798.3 to 805.6
C80   ss     1.47 2.30 to 3.87 64    1     0      198.1 to 208.0 796.4 to 809.5
C80   ff     2.28 2.28 to 3.94 64    1     0      199.0 to 205.1 798.9 to 804.3
C96   ss     2.35 1.50 to 4.63 64    1     0      197.9 to 209.5 795.2 to 811.3
C112  ss     3.68 0.40 to 5.94 64    1     0      196.9 to 211.5 794.1 to 813.7
C112  ff     1.62 2.27 to 3.61 64    1     0      198.7 to 205.3 798.4 to 805.1
D96   tt     1.02 2.34 to 3.40 64    1     0      198.7 to 205.3 798.3 to 805.7
D96   ss     1.59 2.19 to 3.90 64    1     0      198.0 to 208.0 796.2 to 809.4
D96   ff     2.07 2.36 to 3.92 64    1     0      198.9 to 205.2 798.8 to 804.4
H96   ss     1.52 1.90 to 3.54 64    1     0      198.4 to 205.8 797.9 to 806.6
H96   ff     3.02 2.10 to 4.20 64    1     0      199.2 to 205.2 799.2 to 804.6
G96   ss     1.52 2.08 to 3.63 64    1     0      198.2 to 206.9 797.2 to 808.0
G96   ff     2.50 2.23 to 4.04 64    1     0      199.0 to 205.2 798.9 to 804.4
===== ====== ==== ============ ===== ===== ====== ============== ==============

A larger capacitor straightens ff, whose steps still fall from about 3.9
to 2.3 ps across each quadrant, because the node's swing there (0.12 to
0.62 V at code 0 with 96 fF) takes the cells out of saturation. At ss it
shrinks the swing to about 0.12 V at 96 fF, and the steps alternate
between odd and even codes by about 0.5, 0.8 and 1.3 ps with 80, 96 and
112 fF. A 900 ps segment is 4.5 periods, so consecutive codes are measured
at opposite states of div4, but the cause was not isolated. Cmix 112 fF gave
3.68 ps at ss, a word period of 813.7 ps and a falling-edge period of
211.5 ps.

Three trials did not help. A self-biased lvt inverter tied to mix through
4 k or 8 k moved the node's centre by 3 mV (static probes
``build/pi/var/E96r4``, ``E96r8``). Mixer enables of the lvt flavour, or
every mixer device lvt, moved the centre at ss and ff by under 10 mV and in
the same direction at both, so the node still sat 11 to 20 mV below the
buffer's threshold at ss and 10 to 17 mV above it at ff (``build/pi/var/F1``,
``F2``). Unequal cell weights, estimated from the measured D96 curves and
not simulated, took ss from 1.59 to 1.27 ps and left ff at 2.07 ps or
above (``build/pi/tools/opt2.py``). The thermometer fills from en0 and
empties from en15, so every cell serves mirrored positions in neighbouring
quadrants. Only a weight profile symmetric about the quadrant's middle is
possible, and it can't cancel a step size that falls steadily across the
quadrant.

The full pi bench of the present interpolator (trial G96) gives the
figures below (``build/pi/g96_tt``, ``g96_ss``, ``g96_ff``), every row
of the interpolator met. Its bench supply, with the four receivers and
div4, rose from 265.5, 228.3 and 291.7 uA (CI run) to 371.3, 307.2 and
443.6 uA at tt, ss and ff.

====== ===== ============ ========= ===== ====== ============== ==============
Corner INL   Steps        Monotonic Turns Edge   Fall period    Word period
       (ps)  (ps)         steps           faults (ps)           (ps)
====== ===== ============ ========= ===== ====== ============== ==============
tt     1.38  2.20 to 3.50 64        1     0      193.9 to 205.7 793.6 to 805.2
ss     1.52  1.87 to 3.66 64        1     0      191.0 to 208.0 791.7 to 808.1
ff     2.50  2.23 to 4.04 64        1     0      194.5 to 205.2 794.1 to 804.4
====== ===== ============ ========= ===== ====== ============== ==============

4.7 Quadrants 0 and 2 of the interpolator 1.9 ps apart at ss
------------------------------------------------------------

With trial B48 of note 4.6 the ss curve sat 0.91 ps early on average in
quadrant 0 and 0.95 ps late in quadrant 2, while quadrants 1 and 3 were
centred (``build/pi/var/B48/curve_ss``). Static decks at codes 0 and 32
put the output 101.7 ps apart instead of 100 ps. In quadrant 0 both
conducting pass-gate nmos took their gates from the 1-fin select
inverters, and in quadrant 2 both took them straight from qi and qq. The
pass gates now take both polarities from inverters, a second inverter
after each select inverter driving the gates that qi and qq drove, and the
quadrant means at ss came within 0.01 ps of the curve's mean (trial G96).

4.8 A code step's charge on mix shortened a falling-edge period at ss
---------------------------------------------------------------------

The full pi bench of trial D96 of note 4.6 missed the falling-edge period
row at ss with 189.44 ps, and its word periods ran from 790.38 to
809.40 ps (``build/pi/d96_ss``). The shortest periods came in the 7/8
sweep, where a step falls at every phase of the period. On an ideal
integrator, a cell that moves from ci to cq between their edges leaves up
to 100 ps of its current on the node, which shifts the next edges by up to
100 ps / 16, about 6 ps on top of the 3 ps step, until the node's leak
removes it. The 20 k resistors gave a leak time constant of 1.3 ns at ss.
The 7/8 sweep deck of that run, rerun alone on each trial's netlist, gave a
shortest falling-edge period of 189.44, 190.97 and 192.21 ps with 20 k, 8 k
and 4 k (``build/pi/var/D96/sweep_ss``, ``G96/sweep_ss``,
``H96/sweep_ss``). The leak also makes ff less linear, because its time
constant there is about 0.55 of that at ss, and the ff INL grew from 2.07
to 2.50 and 3.02 ps (note 4.6). The interpolator has 8 k, which keeps ff at
2.5 ps and the ss period about 1 ps inside the row.

With wire loads doubled, the ss bench gives INL of 2.01 ps (6.92 ps with
32 fF) and every row met but this one, whose shortest falling-edge period
is 189.43 ps, again in the 7/8 sweep (``build/pi/g96_ss_double``). Rerun
alone with doubled wires, that deck gave 190.07 ps with 6 k and 190.96 ps
with 4 k (``build/pi/var/K96/sweep_ssdouble``,
``build/pi/var/H96/sweep_ssdouble``), so either value costs ff INL to meet
it. Fix: none yet.

With the slicer of note 3.13, whose clock load raised the pi bench's
output load from 10 to 14.5 fF and the output buffer to 6 and 15 fins, the
ss bench with 8 k missed the row again with 189.75 ps
(``build/pi/r8k_slicer_ss``). Two 6 k resistors gave 190.39 ps at ss and
2.68 ps of INL at ff (``build/pi/r6k_ss``, ``r6k_ff``), and two 5 k
resistors, which the interpolator now has, give the figures below, every
row met (``build/pi/r5k_tt``, ``r5k_ss``, ``r5k_ff``, schematic). With
wire loads doubled the ss bench still misses the falling-edge period row
with 189.09 ps, and the word period row with 789.993 ps against 790 ps, at
2.62 ps of INL (``build/pi/r5k_ss_double``).

====== ===== ========= ===== ====== ============== ==============
Corner INL   Monotonic Turns Edge   Fall period    Word period
       (ps)  steps           faults (ps)           (ps)
====== ===== ========= ===== ====== ============== ==============
tt     1.71  64        1     0      194.1 to 205.6 794.1 to 804.9
ss     1.99  64        1     0      190.8 to 208.4 791.8 to 807.8
ff     2.87  64        1     0      194.6 to 205.1 794.4 to 804.5
====== ===== ========= ===== ====== ============== ==============

4.9 The first output inverter set the clock path's jitter
---------------------------------------------------------

The clock jitter bench (``benches/clock/clock_jitter.sh``: two clk_rx and
one interpolator at code 8 with the pi bench's load, 84 seeded noise
sources of 4kT gamma gm or 4kT gds along the edge, 60 rising edges) gave
0.332, 0.762 and 0.180 ps rms at tt, ss and ff with standard errors of
0.031, 0.070 and 0.017 ps (``build/jitter_2da4115``, schematic). At ss that
is more than the transmitter's 0.5 ps, and it took the opening at 1e-12 of
the ss fit from 0.152 to 0.136 UI. Split by source at tt, the receivers gave
0.078 ps, the mixer cells, pass gates and leak resistors 0.086 ps, and the
first output inverter alone 0.290 ps, because its two fins see the mixing
node's slow edge. The first inverter now has 8 fins and the second 16,
whose gates load the 96 fF mixing node little. The jitter at ss was
0.475 ps with 6 and 12 fins, 0.435 ps with 8 and 16 and 0.409 ps with 10
and 20 (``build/trial/ss_ob6``, ``ss_ob8``, ``ss_ob10``, schematic), and
0.206 and 0.130 ps at tt and ff with 8 and 16 (``build/trial/tt_ob8``,
``ff_ob8``). The receivers, about 0.2 ps at ss, are the next term. The
pi bench with these inverters meets every row at tt, ss and ff, with INL of
1.55, 1.23 and 2.74 ps (``build/pi_tt_ob8``, ``pi_ss_ob8``, ``pi_ff_ob8``,
schematic), and at ss with wire loads doubled it now meets the rows that
note 4.8 left open, with a shortest falling-edge period of 191.8 ps, a
shortest word period of 792.5 ps and 1.39 ps of INL
(``build/pi_ss_ob8_double``).

4.10 PWL current sources stalled the jitter bench
-------------------------------------------------

An I source with a PWL of 13,300 points is searched from its first point
at every evaluation and breaks the time step at every point, so 84 of them
on a 13.3 ns deck took 5.5 CPU minutes over 58,819 time points. The noise
sources are B sources with ``pwl(time*1e12, ...)``, which find their
segment by bisection and break no step, with the time step capped at half
the 2 ps sample spacing. The same deck took 46 s.

4.11 The jitter bench's first edge is a runt
--------------------------------------------

The mixing node starts from its operating point at 0.63 V, and the first
output pulse peaks near vdd/2. With one draw of the noise it did not cross,
and the bench counted 65 rising edges against 66. The noisy run's edges are
now taken only within the span of the noiseless run's counted edges, each
bounded halfway to its neighbours, after six edges left out for settling.

5. Lane
=======

5.1 The lane's supply port read 0 V
-----------------------------------

With the bench's supply node named ``vdd``, the same name as the header's
``.param vdd``, the operating point of the whole lane showed 0 V on every
node inside rx_lane and no current from the supply, while the same cells
worked in their block benches. Renaming the bench node to ``vdd_lane``
powered the lane (``build/me/speed``, tt). The cause inside ngspice was not
found, so every lane deck keeps the bench supply node under another name.

5.2 The lane's operating point did not converge
-----------------------------------------------

The dynamic nodes of the true single-phase flip-flops float while the clocks
are static. At tt, 1 Gohm of ``rshunt`` on every node let source stepping
converge in 54 s under KLU, but at ff gmin stepping, source stepping and the
transient operating point all failed, with KLU and with the Sparse solver,
with shunts down to 10 Mohm and with more iterations (``build/me/opff``).
The lane bench now solves the transmitter, channel, termination, bias and
CTLE stages alone, where the operating point is easy, and starts the lane
with uic from those node voltages. The coupling capacitors and bias filters
thus start at their final charge (design review DR-5), and the clock path
and the flip-flops power up from 0 V during the 12-bit lead-in.

5.3 The lane cost about 14 CPU seconds a bit
--------------------------------------------

A 0.5 ps step with the Sparse solver simulated 0.21 ns a minute, so a
300-bit deck would have taken 70 minutes. KLU, a 1 ps maximum step, a lead-in
of 12 bits (the operating point already settles the bias and coupling
capacitors) and a deck of 212 bits bring it to about 30 minutes at tt.
The four interpolators, with 672 devices each, are most of the cost.

5.4 The phase bench's curve sat 20 ps late for the lane
-------------------------------------------------------

The interpolator bench loads its output with 10 fF, more than a lane phase
drives, so its curve read 91.2 ps at code 0 at tt while ph0 of the lane
rose 71.3 ps after ck0's source crossing. The lane bench records ph0 to ph3
in its pulse run with the phases on codes 0, 16, 32 and 48 and shifts the
curve in the fit by the mean difference, -20.4 ps at tt with 0.7 ps between
phases (``build/bench/model_tt``), -39.6 ps at ss and -9.3 ps at ff
(``build/bench/lane_ss``, ``build/bench/lane_ff``).

5.5 Front-end noise integrated to 40 GHz read low
-------------------------------------------------

The noise density at the slicer input was still 8.2 nV/sqrt(Hz) at 40 GHz,
where the first noise deck stopped, and 2 nV/sqrt(Hz) at 300 GHz. The
integral to 40 GHz gave 1.85 mV rms against 2.85 mV to 450 GHz. The deck
now runs to 500 GHz and the density is weighted by the slicer's integration
window (3.6 ps at tt, a noise bandwidth of about 140 GHz), which gives
2.42 mV rms at tt (``build/bench/model_tt``).

5.6 The slicer's own noise closes the opening at 1e-12
------------------------------------------------------

The StrongARM integrates for only 3.6 ps at tt before its latch takes
over, with a gain of 2.2 on 0.70 fF nodes, so the estimate of its
input-referred noise is 4.26 mV rms, 1.53 mV of it kT/C and 3.97 mV the
pair's channel noise. With the front end's 2.42 mV the model holds
4.90 mV rms, and its opening at 1e-12 is 0.048 UI at tt against the
specification's 0.15 UI (``build/bench/model_tt``). The estimate takes the
integration gain at its first peak and ignores the input pair's share in
regeneration, so it reads high. At ss the estimate is 5.48 mV and the model's
total 5.91 mV rms on an h0 of 45.4 mV, and training on the model ended in
fail with cause 3 (no error-free window) in the fine phase scan, so the lane
bench stopped before the transistor lane (``build/bench/lane_ss``). At ff
the estimate is 3.30 mV, the total 4.10 mV and the opening 0.126 UI
(``build/bench/lane_ff``). Fix: none yet. A longer integration (a weaker tail or larger integrating nodes)
is the first trial.

5.7 Wrong decisions at 3 mV of overdrive at tt
----------------------------------------------

The four-phase bench at the tt slicer common mode (0.507 V), with the
thresholds at +45.9 and -46.3 mV and every bit that follows its equal 3 mV
beyond the threshold of its branch, gave 11 wrong decisions in 131. With the
thresholds at codes 43 and 21 placed from the DAC's straight-line fit it gave
4. Most were a bit after its equal on the dn branch read as its opposite,
and the others followed a wrong previous decision through the select. The
windows held (57 ps), and ss and ff gave no wrong decision at 3 mV. A
threshold measured with a DC input thus moves by about 3 mV in the PRBS run,
which points at kickback from the other phases through the 300 ohm source,
because phase k+2 starts its precharge at the instant phase k samples
(``build/bench/phases2_tt``). Fix: the bench runs at 5 mV, where tt, ss and
ff gave no wrong decision (``build/bench/phases_od5_tt``,
``build/bench/phases5_ss``, ``build/bench/phases5_ff``). The kickback at the
lane's 325 ohm CTLE output is not measured yet.

5.8 A 2 ps step cap moved the ss eye by 1.2 %
---------------------------------------------

The whole lane ran at 1 ps and at 2 ps of maximum step on the same deck and
codes, at tt with the codes trained on the model and at ss with the codes
that training on the model held when it failed there (phase codes 15, 31, 47
and 63, up codes 34, 34, 34, 28, dn codes 38, 34, 31, 30). The comparison is
given in the table below, with the second value of each pair at 2 ps.

=========================== ================= =================
figure                      tt                ss
=========================== ================= =================
bits after lock that differ 0 of 153          0 of 153
PRBS errors                 0 / 0             0 / 0
eye height, mV              79.32 / 79.24     68.54 / 67.74
eye width, UI               0.83 / 0.83       0.81 / 0.81
ph0 to ph3, clk_word edges  0.33 ps apart     0.23 ps apart
clk_word periods            0.10 ps apart     0.04 ps apart
data launch min, ps         28.56 / 28.61     38.15 / 38.23
data launch max, ps         31.20 / 31.22     41.06 / 41.09
energy, pJ/bit              0.0961 / 0.0961   0.0880 / 0.0880
CPU, s                      597 / 397         681 / 417
=========================== ================= =================

The eye height at ss moved by 1.17 %, beyond the 1 % that the 2 ps cap must
meet, while every other figure agreed. Taking every other time point of the
1 ps run moved it by only 0.05 mV, so the difference is in the solution and
not in the eye's interpolation. Fix: the lane stays at 1 ps, 2.62 CPU
seconds a bit at tt against the aim of 2 (1.74 at 2 ps). Runs:
``build/bench/lane_tt`` (tt, 1 ps, and ``lane_step2`` inside it) and
``build/bench/stepcap_ss`` (ss, ``lane`` and ``lane_step2``).

5.9 Slicer kickback in the pulse response narrowed the model's eye
------------------------------------------------------------------

The pulse run of the lane deck carries the slicers' clock feedthrough and
kickback at the slicer input, a ripple of about 0.3 mV at 5 GHz and a dip
of 3.2 mV on the pulse's falling edge 596 ps after launch at tt. The model
superposed that dip on every bit, and its eye on the lane's bits was
0.67 UI against the transistors' 0.83 UI, a width error of 19.3 %
(``build/bench/lane_tt``). Fix: the lane bench runs the pulse a second time
with the transmitter's legs swapped and takes half the difference of the
two runs (``miyori difference``), so what both runs share cancels. The
model's eye is then 0.78 UI and the width error 6.0 % at tt
(``build/me/lane_tt``, schematic and model).

5.10 The scan comparison held a noisy model against a silent lane
-----------------------------------------------------------------

The margin scan on the model counts errors with the model's noise, 4.9 mV
rms at tt, over 64 words a point, so its vertical opening at the trained
code was 57.4 mV while the transistor eye, which ngspice simulates without
device noise, was 79.3 mV. The scan error was 27.6 % at tt and 31.9 % at ff
(``build/bench/lane_tt``, ``build/bench/lane_ff``), and it measured the
noise, not the model. Fix: the lane bench reruns the same training with
``miyori-link train --quiet-scan``, which turns the model's noise off for
the scan only, and compares that scan with the transistor eye. The model
bench's own scan and its plots keep the noise. At tt the scan error is then
5.7 % (``build/me/lane_tt``).

5.11 The pulse's peak moved with the clock edges
------------------------------------------------

The difference of the two pulse runs of note 5.9 cancels what both runs
share, but a slicer's kickback follows its decision, which differs between
the pulse and its negation. Near the peak the difference carries a dip of
2 to 5 mV wherever a clock edge falls. With the interpolator's larger output
inverters of note 4.9 the edges moved by a few ps, and the dip moved from
10 ps before the peak to 22 ps before it at ss, so h0 read 47.0 mV against
43.3 mV and h1 +0.3 mV against -2.3 mV, and at tt h1 read -5.3 mV against
-2.4 mV (``build/model/ss`` and ``tt`` of commits 8e627d9 and f48fd08,
schematic). Fix: none yet. The lane bench's agreement rows compare the model
built on that pulse with the transistor eye at every corner. At ss with the
new inverters the model's eye height is 10.1 % from the transistors' and its
margin scan 15.6 % against 11.2 % and 13.9 % before (``build/lane/ss`` of
commit 9f2a3aa, schematic and model).

6. Logic bench and link host
============================

6.1 Interpolators left reset together at code 0
-----------------------------------------------

The first rx_logic reset all four interpolators to code 0, so after the
release of rst_n phases 1 to 3 stepped up to codes 16, 32 and 48 one step a
cycle. For 33 cycles phase k was not at phase 0's code plus 16k, which the
logic's interface requires at every cycle. The logic bench case
``phase_offsets_from_reset`` missed on it (``build/link/bench.log``, model
with the synthetic fit). The interpolator drive of phase k now resets to
code 16k, and the case passes.

6.2 Verilator's runtime headers buried the harness warnings
-----------------------------------------------------------

Compiled with -Wall -Wextra, verilated.h and the headers it includes gave
several hundred lines of unused-parameter and sign-compare warnings, so a
warning of the harness itself could not be seen. The Verilator include
folders are now passed with -isystem, and the harness compiles without a
warning.

6.3 The scan case above the eye passed with a checker blind to zeros
--------------------------------------------------------------------

The case ``scan_above_eye`` first scanned one point, 20 DAC steps (about
60 mV) above the trained thresholds. On a copy of rx_logic whose PRBS checker
no longer counted runs of seven zeros, the case still passed, because the
largest samples of the synthetic pulse reach past 60 mV and some ones
remain there (``build/link/mutant``). The case now scans from 20 steps up
to saturation and requires errors at every point, and on that copy 8 of its
9 points counted none.

6.4 The h1 case judged the logic against the pulse's peak
---------------------------------------------------------

The case h1_plus_30_mv moves the pulse's first post-cursor to +30 mV one UI
after the pulse's peak and required H1 within one DAC step of +30 mV. The
logic samples where the eye is widest, not at the peak, and the model's
pulse there holds less than the nominal value, so the reference was off by
the pulse's slope. The case now judges H1 against the h1 that phase 0's
trained code sees without jitter, and prints both. On the tt fit of the
model bench then kept the trained phase saw +28.9 mV, and the logic found 9
codes (+25.8 mV at 2.87 mV a step), 3.1 mV low, so the case missed
(``make logic-bench``, model). Note 7.9 gives the cause. On the fits of the
CI run of commit 1ac6b03, with a mean step of 3.01 mV, the trained phase
sees +28.6 mV and the logic finds 9 codes (+27.1 mV), and all 13 cases pass
with the sequencer of commit 1ac6b03 (``build/h1check/withdrawn``, model).

7. Logic
========

7.1 Scan results read before the scan had started
-------------------------------------------------

SCAN_CTRL's start bit is registered in the register block and taken by the
scan one cycle later, so STATUS showed scan busy clear for two cycles after
the write. A testbench that polled STATUS at once read the previous point's
SCAN_ERR, and a scan above the eye read 0 errors (``test_bringup``,
``build/logic/tests``). STATUS now shows a pending start as scan busy.

7.2 PRBS errors counted after done
----------------------------------

With the second h1 search added (7.3), done came one cycle after the last
sweep point, whose errors were still in the checker's pipeline. The logic
bench cases ``train_tt``, ``train_ss`` and ``train_ff`` counted 10 errors in
the running count cleared at done, against 0 counted by the host
(``build/logic/bench``, model with the synthetic fit). The sequencer now
holds the final thresholds for 16 cycles before done, and
``test_bringup`` checks the running count after done in every trained case.

7.3 h1 read at the coarse phase was two DAC steps low
-----------------------------------------------------

The first sequencer searched h1 only at the centre of the coarse scan, which
may be two codes or more off the final phase. Because h1 depends on the
sampling phase, 30 runs on the model with 10 mV slicer offsets found 24 mV
or 12 mV where the fit's cursor was 30 mV or 15 mV in 5 runs
(``build/logic/bench/stress``). The h1 search now runs again at the
centred phase, and the centre of its window is rounded towards zero. The
same 30 runs then found h1 within one DAC step of the cursor in every run.

7.4 A behavioural lane read open at the bit edge
------------------------------------------------

The first lane model of ``test_bringup`` blended a sample fully into the
neighbouring bit at the bit edge, so a sample there was a clean copy of the
next bit. The self-synchronising checker accepts a stream slipped by one
bit, so the scan half a UI off the centre counted no error. The model now
takes the mean of the two levels from 0.3 UI to the edge, and the eye
closes there as a real one does.

7.5 Tool traps in the RTL and testbenches
-----------------------------------------

An instance named ``checker`` stopped Verilator with a syntax error,
because the word is a keyword of SystemVerilog. Icarus 13 prints a
"constant selects in always_* processes are not fully supported" notice
for each part-select inside always_comb, and no flag silences it, so those
slices are taken by continuous assignments. Icarus 13 also rejected inout
function arguments and associative-array literals in the testbenches.

7.6 The h1 range compare was the longest logic path
---------------------------------------------------

The search range of h1 took the largest and smallest bound over the eight
slicers in a chain of eight compares, 69 levels in Yosys's generic
synthesis of rx_logic. A pairwise tree with a registered result cut it to
33 levels. The flow's slack at 1.25 GHz has not been run here.

7.7 A restart during a scan point calibrated on the scan's thresholds
---------------------------------------------------------------------

A restart written while a scan point was counting left the scan in
control of the codes until its window ended, so the first calibration steps
ran with the scan's DAC codes and phase. On a copy of rx_logic without the
fix, ``test_bringup`` trained after such a restart with two trims wrong and
h1 out of range (``build/logic/mutant``). A restart now ends the scan point
at once.

7.8 Offset calibration truncated to the code below
--------------------------------------------------

The binary search kept the largest code with more ones than zeros, so a
trim could sit up to one DAC step below the slicer's equal point. On the
synthetic fit up1 (3.0 mV, one step) trimmed to 30 instead of 31
(``build/logic/bench/link_tt``, model). The last count of each branch is
now taken one code above the result, and the trim moves up when the equal
point lies nearer that code. All eight trims of that fit then matched
32 minus the offset in steps, rounded.

7.9 A half-step h1 centre rounded towards zero
----------------------------------------------

When the centre of the error-free h1 window falls half way between two
codes, the sequencer takes the code nearer zero. On the earlier tt fit
(2.87 mV mean step) the case ``h1_plus_30_mv`` found the window -1 to 20
codes at a phase whose h1 is +28.9 mV, or 10.07 steps. Of the 3.1 mV miss,
1.4 mV came from the rounding and 1.6 mV from the window's centre at 9.5
codes. The window is shared by the eight slicers, whose steps run from 2.73
to 3.00 mV, whose trims leave -0.99 to +1.38 mV and whose phases see 28.4
to 28.9 mV of h1, and noise moves its edges. Over 40 seeds its centre lay
0.19 steps below the mean of the slicers' h1 with a spread of 0.54 steps.

A rule that moves a half-step centre to the side whose point just outside
the window counted fewer errors was tried. The table below gives the runs
outside one DAC step in 200 seeds at each of +30, -4.5, +15 and -15 mV
(model, ``build/logic_s6/h1_sweep_summary.txt``).

=================================== ================= ============
rule for a half-step centre          earlier tt fit    tt fit of
                                                       1ac6b03
=================================== ================= ============
towards zero (kept)                  111 of 800        102 of 800
to nearest, away from zero           118 of 800         80 of 800
to the side with fewer errors        69 of 800          45 of 800
=================================== ================= ============

On the model bench's own fits and bits of the CI run of commit 1ac6b03 the
trial rule moved h1 from 0 to +1 code at ss, where the pulse's h1 is
-1.7 mV, and from -1 to -2 codes at ff, where it is -3.5 mV, and the model
eye at ff fell from 73.2 to 69.4 mV and from 0.85 to 0.81 UI
(``build/h1check``). The error counts at the window's outer points decide
a half step on noise, and the eye is what the rule must serve, so the trial
was withdrawn and the rounding towards zero kept. With the fits of that run
all 13 logic bench cases pass (``build/h1check/withdrawn``). A centre
chosen from the eye's own margin at both candidate codes is the next step.

7.10 A refused scan point read as open
--------------------------------------

A scan start outside done or hold was dropped, and SCAN_ERR and the
saturated flag kept their old values. With no input the lane failed with
cause 3 and seven points read 0 errors, not saturated. After a restart that
timed out, a point half a UI off read the 203 errors of the trained lane
(``build/logicfix/base``, model). Fix: a refused start, or a point that a
restart cuts short, loads 65535 errors and sets saturated.

7.11 A restart handed an abandoned count to calibration
-------------------------------------------------------

A restart cleared the measuring flag but left the count window running. A
restart at word 61 or 62 of an h1 window let calibration act on that
window's finish 5 or 4 cycles later, and two or three upper slicers took
code 32 (``test_bringup``, ``build/logicfix/base_bringup``). Fix: a restart
or hold aborts the window and drops a finish already on its way.

7.12 Long count windows timed out
---------------------------------

The time-out counted cycles while a step's work grows with 2^WORDS_LOG2.
At WORDS_LOG2 15 and the reset TIMEOUT, calibration failed with cause 4
after 65,541 cycles (``build/logicfix/base``, model). Fix: above WORDS_LOG2
6 the timer advances once every 2^(WORDS_LOG2-6) cycles, and WORDS_LOG2 15
trains in 5,541,440 cycles.

7.13 Scan points on codes 0 and 63 read saturated
-------------------------------------------------

The scan clamp flagged a threshold that landed exactly on code 0 or 63,
which the DAC holds (``test_rx_regs``, ``build/logicfix/base_tests2``).
Fix: only a code below 0 or above 63 saturates.

7.14 A scan start was taken in the cycle after a restart
--------------------------------------------------------

The scan's permission used the registered done, which still reads high in
the cycle after a restart. A SCAN_CTRL write in that cycle was accepted and
its point drove the DACs during offset calibration, so training ended in
done with two upper slicers at trim 32 (expected 38.2 and 35.4) and H1 at
+1 against -1.5 steps (``test_bringup``, Icarus). Fix: a scan starts only
in hold, or in done with training idle, and a refused start reads 65535
errors and saturated.

7.15 One wrong bit split the h1 window
--------------------------------------

The self-synchronising checker flags one wrong bit three times, and eight
times for PRBS-7's lone one when it is received as a zero, so no threshold
on the flag count means one bit. A point with one stray bit read as closed,
split the error-free h1 window, and the longest-run rule dropped the piece
by the wall. On the tt fit of the present design, case ``h1_minus_4p5_mv``
ended at -1 code (-3.0 mV) against -6.1 mV at the trained phase. Fix: the
checker also counts wrong bits once each (``bit_errors``), a flag explained
by a wrong bit six or seven bits earlier is not counted again, and an h1
point with at most one wrong bit counts as clean. The module tests cover
one flip, the lone one, pairs 1, 6, 7 and 40 bits apart and three flips.

7.16 The half-step h1 centre goes to the side with fewer errors
---------------------------------------------------------------

The rule of note 7.9 that was withdrawn is now kept, because the h1 search
aims at the h1 at the trained phase and is judged there at every corner. A
half-step centre goes to the side whose outer point counted fewer errors,
and a tie goes away from zero. Over the logic bench's 880 seeded runs
(200 each at +30, -4.5, +15 and -15 mV of h1 on the tt fit and 40 on each
of the ss and ff fits) the old logic missed by more than one DAC step in
67 runs on the fits of commit 8e627d9's circuits and 104 on those of commit
014e1f0, with h1 still set by the triangle of note 2.10
(``build/runs/nofix_now.log``, ``nofix_committed.log``, model). With h1 set
flat, on the fits kept in ``tests/cases/link``, the old logic missed 16 and
the new logic 1 (``build/logic_renewed/old_logic.log`` and ``bench2.log``,
datasheet, section 6.3). On the
present design's fits the new h1 code moved the opening at 1e-12 from
0.401 to 0.356 UI at tt and from 0.426 to 0.381 UI at ff, and from 0.152
to 0.202 UI at ss, the worst corner (``build/link_now_old``,
``build/link_now``, model, without the receiver's clock jitter). At tt the
trained code is the same, and the phase's own 1e-12 centre moves 1.3 ps
away from it with the h1 threshold at -1 code, so twice that distance
costs more than the nearer h1 gains.

7.17 Fail cause 2 fired when the h1 window reached a code limit
---------------------------------------------------------------

Cause 2 was meant for a trim plus or minus h1 that leaves codes 0 to 63,
but it fired when the h1 window ran into a code limit. At tt with h1 at
+30 mV an upper slicer with -40 mV of offset failed at trim 46 and H1 9,
which fits. Fix: the h1 search runs from -31 to +31 steps, a slicer whose
trim plus or minus h would leave the codes holds code 0 or 63 at that
point, and cause 2 fires exactly when trim plus or minus the found h1
leaves 0 to 63 (bench case ``h1_plus_30_mv_up1_offset_minus_40_mv``,
module tests at trim 46 and at -25 steps of offset).

7.18 A calibration result of 0 was never rounded up
---------------------------------------------------

The last count of note 7.8 is taken one code above the search's result,
but a result of 0 skipped it, so dn0 with an offset of +31.2 steps trimmed
to 0 (``test_bringup``). Fix: a result of 0 is also counted against code 1.
A tie keeps the lower code.

7.19 The slicer bench truncated where the logic rounds
------------------------------------------------------

The slicer bench emulates calibration in ngspice, and its search kept a
bit while the slicer still read one, so its residual reached a whole step
(3.19 mV, worst of 32 seeds at tt). ngspice's devices are silent in
transient, so a noiseless slicer's counts at the two candidate codes tie
and cannot stand for the logic's last count. Fix: the bench measures the
residual at the search's result and at the code above and keeps the
nearer, which is what the count of a slicer with noise selects. At tt the
worst residual is 1.56 mV (``build/slicer_tt``, schematic).

7.20 The h1 decision made a 49-level logic path
-----------------------------------------------

Taking the h1 decision in the same cycle as the last window update made
the longest path 49 levels in Yosys's synthesis. The decision is now taken
one cycle later, in its own state, and the longest path is 41 levels as
before. The logic has 8,057 cells against 7,526.

7.21 A trim near a code limit skipped the coarse scan's retries
---------------------------------------------------------------

The coarse phase scan retries at a nominal h1 of +8 and then -8 steps, and
it skipped an attempt whose shift took any slicer's code outside 0 to 63.
At tt with h1 set to +30 mV and up1's offset at -84 mV (trim 60), the
attempt at +8 was skipped, the one at -8 found no window, and training
ended in fail with cause 3 at the coarse phase instead of cause 2 at the h1
search (logic bench case ``trim_plus_h1_beyond_range`` on the renewed fits,
``build/logic_renewed/bench.log``, model). With h1 set flat (note 2.10)
the scan at a nominal h1 of 0 no longer opened for this case. Fix: the
coarse scan holds such a slicer at code 0 or 63, as the h1 search does, so
the case reaches the h1 search and fails with cause 2 at up1
(``build/logic_renewed/bench2.log``).

7.22 Tool traps in the logic's tests
------------------------------------

Icarus warns that a static variable's initialisation needs an explicit
lifetime when a declaration inside an unnamed block of an initial process
carries a value, so the value is assigned after the declaration. ``git
apply`` run in a scratch folder inside a clone can skip a patch and exit 0,
so a fault patch is checked outside any repository or with ``patch -p1``.

7.23 The h1 window's walls were set by a few error counts
---------------------------------------------------------

On the fits renewed from the model bench of commit 6f028b2, the logic
bench's seeded sweep ended more than one DAC step from the h1 at the
trained phase in 43 of 880 runs (4.89 %), where the fits before gave 1 of
880. The misses of each group are listed below, before and after the fix
(``build/h1/bench_before.log`` and ``bench_after1.log``, logic bench on the
fits in ``tests/cases/link``, model).

=============================== ============ ============
group of the sweep              before       after
=============================== ============ ============
tt fit, h1 +30 mV, 200 runs     27           0
tt fit, h1 -4.5 mV, 200 runs    0            0
tt fit, h1 +15 mV, 200 runs     15           0
tt fit, h1 -15 mV, 200 runs     1            0
ss fit, own h1, 40 runs         0            0
ff fit, own h1, 40 runs         0            0
all runs                        43 (4.89 %)  0 (0.00 %)
=============================== ============ ============

Each threshold moves by the search's code times its own slicer's DAC step,
and on the tt fit the steps now run from 2.82 mV (up1) to 3.13 mV (up2),
11 % apart against 6 % before. Far from zero the slicer with the largest
step reaches the eye's edge first, and the rare patterns that close the
eye there leave only a few error counts on the first points past the
wall. At +30 mV the second search's error-free window ran on average from
-1.1 to +20.6 codes, so its centre lay 0.4 code below the 10.1 codes of
the trained phase, and each wall moved by 0.6 to 0.7 code (one standard
deviation) from run to run. The runs that missed at +30 mV ended at 9
codes (+26.8 mV against +30.0 mV at the trained phase), and those at
+15 mV at 4 codes against 5.1.

Fix: the h1 search also keeps the longest span of points that count fewer
errors than words (fewer than 64 at WORDS_LOG2 6), whose walls lie where
most patterns already fail, and h1 is the centre of that span with the
half-step rule of note 7.16. The centre is held inside the error-free
window, which still decides fail cause 3 at step 4, so done still means an
open eye. The code range of cause 2 is checked a cycle later on the
registered centre, to keep that compare off the window's paths. At
+30 mV the final code now lies 0.13 code below the trained phase's h1 on
average, with a standard deviation of 0.08 code, where it lay 0.26 code
below with 0.34 before. Training takes 2 cycles more (16,165 cycles on the
tt fit).

Seeds outside the sweep agree. On the tt fit, seeds 201 to 400 at +30 and
+15 mV and seeds 1 to 100 at +25, +20, +8, -10 and -25 mV, 1,100 runs in
all, missed 46 times with the old logic and once with the new (seed 290 at
+15 mV, 4 codes against 5.03), from a harness around the logic bench's host
that also printed each point's count (``build/h1/heldout_old.log`` and
``heldout_new.log``, model).

Eight seeded trainings of each fit by miyori-link keep every code at ss. At
tt seeds 2 and 8 move h1 from 0 to -1 code and the opening at 1e-12 from
0.4615 to 0.4613 UI. At ff seed 2 moves from 0 to 1 code (0.318 to
0.371 UI) and seed 8 from 1 to 0 code (0.450 to 0.439 UI). The least
opening over the eight seeds stays at 0.439 UI at tt and 0.285 UI at ss,
and rises from 0.318 to 0.371 UI at ff (``build/h1/link``, model).

The logic flow on the new RTL closes at both corners with the 5 % derate.
Setup and hold slack are 30.7 and 39.4 ps at the slow corner and 119.9 and
19.8 ps at the fast corner, with no routing violation. Synthesis gives
9,029 cells (1,209 um2) against 8,390 cells (1,140 um2) for the old RTL,
and the design area is 1,373 um2 at 57 % utilisation (``build/h1flow``,
routed layout with extracted parasitics, and ``build/h1/oldsynth`` for the
old RTL's synthesis).

7.24 A trim at code 63 ended in cause 3 where cause 2 was expected
------------------------------------------------------------------

On the fits renewed from the model bench of commit 5e91258 the logic
bench's case trim_plus_h1_beyond_range, which sets up1's offset to -84 mV
and h1 to +30 mV, ended in fail with cause 3 (index 3) instead of cause 2
at up1 (``build/logic16b.log``, model). The new DAC of notes 3.21 and 3.22
gives up1 a step of 2.73 mV against 2.82 mV, so calibration takes its trim
to code 63, the rail, where it stopped near code 62 before. The coarse
phase scan then finds no open eye at any nominal h1, so the h1 search and
its range check are never reached. The RTL before the h1 search change of
note 7.23 does the same on these fits. The DAC was withdrawn (note 3.24),
and on the committed fits of the CI run of commit 141af25 the case passes
again. Fix: none yet in the logic for a trim at the rail. The bench keeps
the case and adds trim_60_plus_h1_beyond_range, which sets the offset from
the fit's own step of up1, so that the trim lands at code 60 whatever the
step, and ends in cause 2 at up1 as the design intends.

7.25 The h1 span kept the outer count of an older span
-------------------------------------------------------

The count of the point above the longest span was written only when a span
that was already the longest ended. A new longest span that ran to +31
never ended inside the sweep, so it kept the count of the shorter span
before it, and the half-step centre could go to the wrong side. Fix: a new
longest span starts with its outer count at full scale. test_bringup
scripts the counts of a span from -20 to -15 that ends in errors and a
longest span from +4 to +31, and h1 reads 17, where the RTL without the fix
gives 18 (``build/mr3check/part4.log``, Icarus).

7.26 Tool traps in the gain search's tests
------------------------------------------

A testbench that wrote GAIN_CTRL and TIMEOUT before its restart let a
TIMEOUT of 0 end the training that the restart replaced, and the stale fail
was read as the new one, so TIMEOUT is now written after the restart. The
short vertical eye case of test_bringup, which must end in cause 3 at step
4, trained to done once the gain search raised the eye, so it holds code 3.

7.27 A slicer just beyond the DAC's end could calibrate as trained
------------------------------------------------------------------

Calibration ended in cause 1 only on all ones at code 63 or all zeros at
code 0. With about 3 mV rms of noise at the slicer, one 8.5 mV beyond the
range passed as trained about 45 % of the time, with a residual above the
8 mV row. Fix: a slicer is accepted only when its counts
fell on both sides of half inside codes 0 to 63. The logic bench's cases
trip_1_step_above_range to trip_3_steps_below_range put up2's or dn1's
equal point one, two and three steps beyond either end, and all six end in
cause 1 at that slicer (``build/logic/signoff/signoff.log``, model).

7.28 The gain search's height reads short of the noise-free eye
---------------------------------------------------------------

The gain search takes the error-free window of an h1 sweep at 2^6 words as
the eye's height. Over 60 seeds on the fits of ``tests/cases/link_gain`` it
read 7 to 34 mV short of the noise-free eye at the trained codes, and a
code's window spread over up to five steps between seeds (``make
logic-gain-sweep``, ``build/logic/gain_sweep/sweep.log``, model). With
GAIN_LIMIT at 24 steps the ff fit can keep code 4, with 86.2 mV of
noise-free eye, and the straddle fit code 6, with 92.5 mV and a reach of
87.9 mV with the slicer bench's 38.7 mV seed, whose window read 23 on some
seeds. A limit of 19 steps kept every noise-free eye within 82 mV, and one
of 22 every reach within 85 mV, but they leave the ss fit at code 1 and at
code 2 on some seeds, whose least openings at 1e-12 over four seeds are
0.144 and 0.225 UI against 0.285 UI at code 3. Fix: none yet. GAIN_LIMIT
stays at 24 steps, the logic bench judges the reach at the code kept on
seed 1, and the sweep prints both limits.

7.29 A window of even length reads one step past its length
-----------------------------------------------------------

The gain search's reach, 2 max(hi, -lo) + 1, is odd, so a window of even
length reads one step more than its length even with its centre as near
zero as it can lie, half a step off. On the ss gain fit, with h1 at -0.28
mV, code 3's window was 24 steps long and read a reach of 25, so the
search kept code 2 where it had kept code 3, with a noise-free eye of 70.4
mV against 78.6 mV and a reach of 76.8 mV against 83.8 mV (``make
logic-signoff``, ``build/logic/signoff/signoff.log``, model). Over four
seeds code 2's least opening at 1e-12 on that fit was 0.225 UI against
0.285 UI at code 3 (note 7.28). A limit of 24 steps acts as one of 23.
An odd limit of 25, or the length plus |lo + hi| less one, would keep code
3 there. Fix: the rule is kept and described as it acts. The reach counts
the thresholds symmetric about zero that the window needs, so it bounds
the far edge, which the DAC must cover, at 11 steps with the reset value of
24, and a limit one step higher would let every corner and crossing keep a
code 1.5 dB higher, where ff with 0.665 V and 100 C already reaches 80.6 mV
of the threshold_reach row's 85 mV (make crossings on commit d3e878c,
model). In the model bench of that commit tt, ss and ff train to codes 3,
3 and 4. The datasheet's section 4.2 and register table give the rule and
the odd reach.

7.30 Two range cases ended in cause 5 where cause 2 was expected
----------------------------------------------------------------

On the fits of the model bench of commit d3e878c, which hold eight gain
codes' pulses, the logic bench's cases trim_plus_h1_beyond_range and
trim_60_plus_h1_beyond_range, which trim up1 near code 60 and set h1 to
+30 mV, ended in fail with cause 5 at codes 2 and 0 instead of cause 2 at
up1 (``make logic-signoff`` in a clone of that commit, model). With up1
held at code 63 from an h1 of 3 steps on, the gain search's sweep finds no
window at a code whose half eye is under 7 steps, and a full window, with
its far edge past the limit, at the first code whose half eye is wider, so
the search goes back to a code that never opened and ends in cause 5. The
eye is open at every code; what closes the low codes is up1's range. Fix:
when the search would end on a code that found no open window, it fails
with cause 2 at the slicer that sets the range's end if the window of the
code measured last has its centre beyond the range, and with cause 5
otherwise. Both cases then end in cause 2 at up1, and all 35 cases pass
on the committed fits (logic bench of the CI run of commit 66a20de, model).

8. Kickback bench
=================

8.1 An unpowered phase supply gave a kickback of 0.016 mV
---------------------------------------------------------

The lane moved its phases onto a supply port of their own (vdd_dfe), and
the first kickback deck, which took the phase instance lines from rx_lane,
drove only the front end's supply. ngspice raised no error, every slicer
output stayed near 0 V and the bench printed 0.016 mV at tt (a run in
``build/kickback/so_tt``, since run again). The deck now drives the supply
port of each phase by its position, and the bench fails when a slicer
output is unresolved at the end of a run or all eight slicers decide alike.

8.2 A brace expression with a conditional inside a B-source read 1
------------------------------------------------------------------

In a subcircuit, ``V = {nin > 100 ? 1 : 0}*pwl(time, ...)`` took the factor
as 1 whatever nin was, so the fixture's first CTLE stage also carried the
kick (``build/kickback/scratch/t4.sp``). The fixture sets the factor with a
``.param`` line inside the subcircuit, which evaluates correctly.

8.3 A kick switched by the input it disturbs stalled ngspice
------------------------------------------------------------

The first fixture injected its kick from the slicer, with a size chosen by
the sign of the slicer's own input. In the trip deck, near the trip point,
the kick flipped that sign and ngspice stayed at 720 ps for ten minutes
(``build/kickback/dev/a``, since run again). The kick now comes from the second
CTLE stage and follows the sign of that stage's input, which it cannot
reach.

8.4 An awk conditional in printf wrote figures into files
---------------------------------------------------------

``printf "%s = %.4f\n", n, a > b ? a : b`` is parsed as output redirected
to a file named by b, so the worst-case figures were missing from the log
and appeared as files in the working folder. The conditional is now in
parentheses, and the tests check every worst-case figure.

8.5 The small input level sat on a slicer's threshold at a crossed corner
-------------------------------------------------------------------------

At ss with R and C at 0.85 (a crossed corner), the kickback bench's small
level of +4 mV lay within a fraction of a millivolt of slicer dn3's
threshold (offset +4.8 mV at tt). dn3 did not resolve within the run and the
bench failed on an unresolved output (``build/crossed/kickback_ss_rc_low``).
The small level is now 2 mV, which keeps every lane slicer's threshold at
least 1.2 mV from the input at the three corners and still gives both
decision directions in each run.

9. Crossed corners
==================

Each block's shortest bench ran once, outside CI, at ss and 0 C, at ff with
0.665 V and 100 C, at ss with R and C at 0.85 and at ff with R and C at 1.15
(``build/crossed``). The locked corners pair slow devices with high
resistance and fast devices with low resistance, so the CML stages' gm and
loads partly cancel. The crossings undo that pairing, and the front end's
gain, which goes roughly with the square of the load, spreads about 2:1.

9.1 The lane does not train at ss with R and C at 0.85
------------------------------------------------------

The DC gain from the source to the slicer input fell to 0.046 (0.065 at ss),
h0 to 24.4 mV and the model eye to 39.7 mV, and with 5.5 mV rms of noise the
h1 search found no vertical window (cause 3, step 4). Fix: none yet. The
front end needs gain that does not follow the load resistors, for example a
replica-biased load or a tail current set against a resistor of the same
kind, and the case stands in the pending list
(``build/crossed/model_ss_rc_low``).

9.2 The DAC step leaves its band where supply and resistors do not co-vary
--------------------------------------------------------------------------

The trim node's sink carries a copy of the tail current through a pull-up of
the same resistor kind, but the ladder pulls the node towards vdd/2, so the
trim common mode follows only about half of the CTLE 2 load's drop. At the
locked corners the remaining error offsets the step's scaling with vdd. At
the crossings it does not: the steps were 2.52 to 2.74 mV at ss with R and C
at 0.85, 2.62 to 2.87 mV at ff with 0.665 V and 100 C, and 3.30 to 3.61 mV at
ff with R and C at 1.15 (``build/crossed/model_*``, ``build/crossed/dac_cm``).
Fix: none yet. A ladder referred to the trim common mode rather than to the
rails would remove the error.

9.3 CTLE 2 runs out of headroom at ff with R and C at 1.15
----------------------------------------------------------

h0 rose to 77.9 mV, the superposition error of a full-swing run to 17.1 %
(3.1 % at ff) and the threshold reach on the model eye to 86.6 mV against the
85 mV row, with CTLE 2's input pair at 0.125 V of Vds. This is the headroom
of design review LR-8 at its worst corner so far. Fix: none yet
(``build/crossed/model_ff_rc_high``).

9.4 The tracking bias at the crossings
--------------------------------------

The constant-gm tail bias of note 1.6 holds gm times the load over the
resistor corner. With the front end of note 1.8 the DC gain from the source
to the slicer input is 0.072, 0.072 and 0.069 at tt, ss and ff, and 0.052
to 0.091 over the crossings against 0.040 to 0.083 before (ac deck at
100 MHz, ``build/fe/ac/t3_*`` and ``old_*``). The model bench ran at three
crossings with the signoff header of the ss or ff run and rscale, cscale,
vdd or temperature changed (``build/fe/crossed/model3_*``, schematic, and
``model_*`` for the front end of note 1.6).

============================================== ============ ============ ============
figure (model bench, schematic)                ss_rc_low    ff_hot_low   ff_rc_high
============================================== ============ ============ ============
DC gain, source to slicer input                0.052        0.062        0.091
h0, h1 at the slicer input (mV)                27.7, +4.1   35.0, +1.6   75.3, -7.6
training on the model                          done         done         done
model eye height (mV)                          39.6         53.8         118.7
opening at 1e-12 (UI)                          -0.074       0.232        0.488
superposition error (%)                        1.64         2.07         5.10
largest threshold reach, least spare (mV)      45.4, 36.2   49.8, 41.4   88.0, 6.5
DAC step of the eight slicers (mV)             2.55 to 2.71 2.84 to 3.04 2.96 to 3.13
CTLE 2 pair vds min (V)                        0.270        0.205        0.177
slicer input common mode (V)                   0.472        0.455        0.568
============================================== ============ ============ ============

ss_rc_low now trains, where it failed before at the h1 search, and
ff_hot_low and ff_rc_high keep the DAC step within 3 mV +- 10 % (note 9.2).
With the 144-fin pair of note 1.6 all three crossings held the step (2.71 to
2.88, 2.93 to 3.14 and 2.99 to 3.15 mV), because the trim sinks and the CTLE
2 load dropped nearly the same voltage at every resistor corner. The 84-fin
pair's sources sit lower on CTLE 2's tails, which at ss_rc_low carry 1.5
times ss's current and lose part of it in triode, so the slicer common mode
rose from 0.456 to 0.472 V and the step fell to 2.55 mV. Fix: none yet. More
headroom under CTLE 2's pair, or a trim pull-up that follows the slicer
common mode rather than a replica of the load, would remove it.

The smallest adjacent-code step of the dac bench at ss_rc_low, from code 31
to 32 where every bit changes, was 1.17 mV against the project's 1.5 mV
with the front end of note 1.6 and with the former bias alike
(``build/fe/crossed/dac_*``), so it lies in the ladder and its drivers.

ff_rc_high keeps a reach just over the row, 88.0 mV against 86.6 mV before
(107 mV of eye before). The gain at 10 GHz goes with gm over the
degeneration capacitor's admittance, which the constant-gm bias makes
proportional to 1/(R C), so fast devices with R and C at 1.15 peak by
12.5 dB against 9.5 dB at ff. Fix: none yet. A degeneration capacitor that
does not follow cscale, or a bias that follows the capacitors as well as the
resistors, would hold the peaking at the crossings.

9.5 The constant-gm bias did not start at ss and 0 C
----------------------------------------------------

The crossings were rerun on the front end of notes 1.6 to 1.8, the slicer
of note 3.18 and the DAC of note 3.19 (``build/crossed/model_*``, commit
6f028b2). At ss and 0 C the model bench's start-up deck found the slicer
input at 0.665 V after the supply ramp, against 0.507 V at the operating
point: the bias loop stayed in its zero-current state. The start-up device
Nsu, two lvt fins whose gate sits on the reference diode, is weakest where
the threshold is highest, at slow devices and low temperature. The other
three crossings and every locked corner started. At ss with R and C at
0.85 the lane trains (h0 27.8 mV, eye 38.1 mV) with an opening of -0.07 UI,
at ff with 0.665 V and 100 C it opens 0.166 UI, and at ff with R and C at
1.15 the reach is 88.8 mV and the superposition error 5.09 %. Fix: a start-up that senses the mirror's current and is switched off by
it, so it does not depend on a threshold (note 1.13), with which ss at
0 C starts and trains (note 9.8).

9.6 The gain change at the crossings, split by term
---------------------------------------------------

With the front end of notes 1.6 to 1.8 the gain from the termination's tap
to the slicer input at 10 GHz was 4.54 dB lower at ss with R and C at 0.85
than at ss, and 3.84 dB higher at ff with R and C at 1.15 than at ff, while
at DC it moved by only -1.35 and +0.88 dB (ac deck, ``build/xfe/trials/base``,
schematic). The change was split on copies of the ac deck in which each
group of elements takes its own scale (``build/xfe/split``). Starting from
the locked corner, the groups were moved to the crossing one after another.

1. CTLE 1's degeneration capacitor, by the ratio of the R C products, so
   that its zero and pole move as at the crossing while gm times rs holds.
2. The same for CTLE 2.
3. The loads of both stages.
4. Rgm of the bias together with both degeneration resistors and
   capacitors, which moves gm while rs times cs holds.
5. The rest of the crossing's header (termination, pads, vcm divider).

The load term is the change of step 3 at the frequency less its change at
DC, so it holds only the load poles. The gm term is the rest of steps 3 and
4, that is, the error of gm times the load against the resistors. The table
below gives the terms in dB, in the direction of each crossing.

========================================= ========= ========= ========== ==========
term of the gain from the tap (dB)        ss_rc_low ss_rc_low ff_rc_high ff_rc_high
                                          5 GHz     10 GHz    5 GHz      10 GHz
========================================= ========= ========= ========== ==========
CTLE 1 zero and pole                      -1.68     -0.88     +1.94      +1.03
CTLE 2 zero and pole                      -1.35     -1.04     +1.65      +1.26
load poles, RL against device and wires   +0.13     +0.27     -0.19      -0.36
gm against the resistors                  -2.25     -2.89     +1.57      +1.91
termination, pads and the rest            0.00      0.00      0.00       0.00
total                                     -5.15     -4.54     +4.97      +3.84
========================================= ========= ========= ========== ==========

At 10 GHz the largest term is gm. It alone moves the gain at DC (-1.34 and
+0.87 dB), and at 10 GHz, where the stages near their undegenerated gain
gm RL, it moves it about twice as far. The two zero and pole terms together
are as large, and at 5 GHz, where h0 gains most, they lead (-3.03 and
+3.59 dB). The load poles lie above 20 GHz and move the other way. The
termination's tap is a ratio of resistors and adds nothing.

The gm term comes from the bias rather than from the stages. The operating
points below are from the ac deck (``build/xfe/split/runs/op_*``), with the
pairs' gm times their load in dB against the locked corner and the tails'
current as a share of the mirror ratio times Ngm's current.

========================================= ========= ========= ========= ==========
figure (operating point, schematic)       ss        ss_rc_low ff        ff_rc_high
========================================= ========= ========= ========= ==========
Ngm gm times Rgm (dB)                     0         -1.03     0         -0.01
CTLE 1 pair gm times load (dB)            0         -1.57     0         +0.74
CTLE 2 pair gm times load (dB)            0         -1.86     0         +1.19
CTLE 1 tail current, share of the mirror  0.86      0.74      0.99      1.05
CTLE 2 tail current, share of the mirror  0.85      0.72      1.00      1.07
CTLE 2 tail vds (V)                       0.198     0.175     0.302     0.335
vbn, the reference diode's vds (V)        0.403     0.447     0.367     0.336
========================================= ========= ========= ========= ==========

The constant-gm loop holds Ngm's gm times Rgm only to 1.03 dB at slow
devices and 100 C, and the tails, whose vds is 0.2 to 0.27 V below the
reference diode's at slow devices, lose a further 14 to 15 % of their
mirror ratio at ss with R and C at 0.85. At fast devices the tails' vds
nears the diode's and they gain 6 to 7 %. Neither lies in the CTLE (note 1.10). A tail
mirror whose diode sits at the tails' vds, or a bias loop that also follows
the capacitors, would act on this term.

9.7 The crossings with the overlap capacitance
----------------------------------------------

The model bench ran at the two crossings on the front end of note 1.12,
with the netlist of its ss run (``build/xfe/crossed/model_*``, schematic).
That front end was not kept, because it broke the margin scan's row at
ff. The table below gives the crossings beside the runs of commit 6f028b2
(note 9.5).

================================== ============ ============ ============ ============
figure (model bench, schematic)    ss_rc_low    ss_rc_low    ff_rc_high   ff_rc_high
                                   before       note 1.12    before       note 1.12
================================== ============ ============ ============ ============
h0, h1 at the slicer input (mV)    27.8, 4.2    27.7, 4.2    75.2, -7.4   70.7, -6.7
training on the model              done         done         done         done
model eye height (mV), width (UI)  38.1, 0.85   40.3, 0.87   120.9, 0.66  111.5, 0.76
opening at 1e-12 (UI)              -0.070       -0.074       0.503        0.510
superposition error (%)            1.64         1.60         5.09         4.69
reach on the model eye, spare (mV) 44.8, 35.6   45.8, 32.9   88.8, 3.7    83.5, 8.9
DAC step of the eight slicers (mV) 2.46 to 2.74 2.41 to 2.68 2.83 to 3.14 2.83 to 3.14
front-end noise, weighted (mV rms) 1.27         1.26         1.97         1.92
CTLE 2 pair vds min (V)            0.270        0.281        0.177        0.185
slicer input common mode (V)       0.4715       0.4746       0.5679       0.5682
================================== ============ ============ ============ ============

The overlap capacitance narrowed the gain change at 10 GHz from the locked
corner to -3.74 dB at ss with R and C at 0.85 and +2.60 dB at ff with R and
C at 1.15 (``build/xfe/fe/a3``). With it, ff with R and C at 1.15 met the
reach on the model eye and the superposition error (83.5 mV and 4.69 %,
the best figures of the three attempts). At ss with R and C at 0.85 the lane
trains but does not open at 1e-12. Its best figures after notes 1.10 to
1.12 are an opening of -0.070 UI (before, on the model) and an h0 of
32.3 mV on the front end's pulse deck with CTLE 2 at 144 fins, which broke
the reach at tt. The DAC step there fell from 2.46 to 2.41 mV, because the
78-fin pair lifts the slicer common mode by 3 mV (note 9.4). Fix: none yet.
The gm term of note 9.6 lies in the bias, and both crossings stay in the
pending list with the design of note 1.8.

9.8 The crossings with the new start-up and trim sink
-----------------------------------------------------

The model bench was rerun at the four crossings on commit 5e91258, with the
start-up of note 1.13 and the DAC of notes 3.21 and 3.22
(``build/crossed16/model_*``, schematic and model). ss at 0 C now starts
from the supply ramp and trains, with an opening at 1e-12 of 0.469 UI, and
at ff with R and C at 1.15 the start-up deck now reads the operating point
(0.5680 against 0.5679 V) where the old start-up had left it 5.8 mV off.
ff at 0.665 V and 100 C opens 0.263 UI against 0.166 UI before, with the
DAC step of its eight slicers at 2.91 to 3.27 mV. ss with R and C at 0.85
still opens -0.070 UI (h0 27.5 mV, eye 37.2 mV), with its DAC step now at
2.78 to 3.09 mV. The DAC step falls under its band at the two cold
crossings, 2.46 to 2.74 mV at ss at 0 C and 2.65 to 2.95 mV at ff with R
and C at 1.15, and the latter keeps its reach of 88.4 mV and superposition
error of 5.09 %. That DAC was then withdrawn for the threshold spare at tt
(note 3.24), so the pending list gives the crossings with the DAC of note
3.19: ss at 0 C starts and trains with it too, with an opening of 0.463 UI
and a DAC step of 2.50 to 2.78 mV (``build/crossed16/model_ss_cold_startup``,
commit ee41eb2), and the other three crossings keep the figures of note 9.5.

9.9 The gain code's first switches put two devices in series at each tap
------------------------------------------------------------------------

The first gain code (commit 9f4b3ea) selected one of eight taps on each
leg's 50 ohm string with a 96-fin slvt pmos into a tap node, which then
passed through the former isolation switch (480 pmos and 96 nmos fins) to
CTLE 1. The taps sit at vcm, so both switches are pmos that conduct with
little overdrive, and the two in series gave 96.5 ohm from a tap to CTLE 1
at tt and 143.5 ohm at ss, which adds noise ahead of the first gain and a
pole with CTLE 1's input capacitance (``build/o/term_*``, termination bench
on that commit, schematic). Fix: the select is the isolation
switch. One 256-fin slvt pmos a tap and leg conducts when its gsel is high
and cal_short is low, driven by a NAND of the two, so there is one device
in series. The termination bench at the seven conditions gives 30.4, 45.3
and 22.6 ohm through the switch at tt, ss and ff and 45.4 ohm at ss with R
and C at 0.85, the pad resistance of 50 ohm a leg times the resistor corner
at every code, and tap steps of 1.498 to 1.500 dB from 0.1787 to 0.5986
(10.49 dB) at all seven (``build/term``, schematic). In the model bench at
ss with R and C at 0.85 the switches give 0.25 mV rms of the front end's
1.30 mV at the slicer (3.7 %), and h0 rises from 17.4 mV at code 0 to 53.3
mV at code 7 in steps of 1.36 to 1.41 dB (``build/x1/ss_rc_low``,
schematic).

9.10 Both CTLE tails in triode at ss with R and C at 0.85
---------------------------------------------------------

The constant-gm loop lifts vbn where the resistors are low, and its tails
ran at 8 uA a fin. At ss with R and C at 0.85 the least Vds less vdsat over
a PRBS run was -29.1 mV for CTLE 1's tail and -27.9 mV for CTLE 2's, on
the front end of commit 9f4b3ea (``build/o/prbs_ss_rc_low``, schematic).
Fix: the tails run at 4 uA a fin (70 and 140 fins), mirrored from a diode
of their own density (Nbo, 6 fins) that takes half of the loop's current
through Npo. The loop itself runs at 12 uA a fin (Nref 4 fins, Ngm 16) with
Rgm at 2.21k, which sets the tails' current within a few percent of the
former loop's and adds less current hot. The offset DAC's trim sinks take
two 2-fin devices in series, so that they keep a tail fin's current at the
new density. At ss with R and C at 0.85 the tails keep 16.1 and 12.0 mV and
the pairs 198.7 and 89.9 mV (``build/x1/ss_rc_low``, schematic). The model
bench prints the four figures at every corner, and ``make crossings``
prints them at the four crossings.

9.11 Both ends of the gain code's range left too little reach spare
------------------------------------------------------------------

With the taps from 0.179 to 0.599 and the logic's gain search, ``make
crossings`` trained every crossing, with openings of 0.269 to 0.418 UI at
1e-12, but two of them at an end of the range: code 7 at ss with R and C at
0.85 (eye 76.9 mV, h1 7.5 mV) and code 0 at ff with R and C at 1.15 (eye
72.3 mV, h1 -8.6 mV). Their threshold reach over the 32 seeds was 83.8 and
83.4 mV, which leaves -1.4 and 1.8 mV of the DAC's 31 steps to spare
(``build/x2``, commit dd43bb0, schematic and model). The search cannot
lower an eye at an end of the range, so both ends set the reach there, and
both need less gain. Fix: every tap 1 dB lower, 0.159 to 0.534, which
keeps the 10.5 dB range in 1.5 dB steps. The codes between the ends are
chosen by the eye's height, so the shift moves the locked corners to the
next code up and leaves their eyes in the same band. At ss with R and C at
0.85 code 7 then gave an eye of 70.6 mV, an opening of 0.320 UI and a reach
of 79.8 mV (2.6 mV to spare at its smallest DAC step of 2.66 mV), and at tt
the search kept code 3 with an opening of 0.448 UI (``build/x3`` and
``build/m2/tt``, schematic and model). At ff with R and C at 1.15 the
search now kept code 1, whose window of at most 24 steps held an eye of
76.1 mV beside an h1 of -8.7 mV, so the reach was 85.4 mV (note 9.12).

9.12 The gain search bounded the eye's height but not its far edge
------------------------------------------------------------------

The threshold reach is the seed's offset plus |h1| plus half the eye, but
the search compared only the error-free window's length, the eye's height,
with GAIN_LIMIT. At ff with R and C at 1.15 the CTLE leaves an h1 of 17 %
of h0, so a window within the limit still put the far threshold 2.9 DAC
steps further out than at the locked corners (note 9.11). Fix: the search
compares the window's length plus twice the distance of its centre from
zero, which is twice the far edge's distance from zero, with GAIN_LIMIT.
With h1 near zero, as at the locked corners, the comparison is the one
before.

10. Logic flow
==============

rx_logic goes through the stock OpenROAD flow on asap7, synthesised at the
slow corner and repaired at the slow and fast corners together. The figures
below come from static timing of the flow's databases, with placement
estimates after the clock tree and with extracted parasitics after routing.
Every run used four cores.

10.1 Ripple-carry adders miss the slow corner
---------------------------------------------

The platform's adder map turns every adder into a chain of FA and HA cells.
The first routed run had -819 ps of setup slack at the slow corner, on a
path from run_length through 14 carry stages and the h1 centre arithmetic
to h1 in bringup_seq, 1577 ps of data delay in an 800 ps period
(``build/flow/try1``). Fix: ADDER_MAP_FILE is left empty, so Yosys builds
the adders from gates and ABC restructures them for delay. The worst slack
after the clock tree rose to -414 ps (``build/flow/try2``).

10.2 RVT cells alone miss the slow corner by 400 ps
---------------------------------------------------

With the adders built from gates, 604 endpoints still failed after the
clock tree. The worst ran from trim to low_index through the h1 range
compare of bringup_seq, 22 gates of about 50 ps each at the slow corner
(``build/flow/try2``). Fix: ASAP7_USE_VT lists RVT and SLVT, so synthesis
and repair may take SLVT cells (about a fifth of the synthesised cells). After the
clock tree only the register read port still failed, by 61 ps
(``build/flow/try3``).

10.3 Host budgets add up on the register read path
--------------------------------------------------

reg_rdata is a multiplexer of reg_addr without a register, so the input and
output budgets of the host fall on one path. With 40 % of the period for
the input and 30 % for the output, 230 ps were left for two port buffers
and the decoder, and the path missed by 62 ps at the slow corner
(``build/flow/try3``). Fix: each side takes a quarter of the period, which
covers a host register's clock to output of about 130 ps at the slow corner
and its wire. The routed read path has 32 ps of slack (``build/flow``).

10.4 Data inputs timed from the tree's mean arrival
---------------------------------------------------

Counted from the mean register latency, the 100 ps between the latest
launch of data[15:0] and the next rising edge also had to hold the late
derate of the reference register's latency against the early derate of the
capture register's. Every data input missed by 33 to 41 ps after the clock
tree (``build/flow/try2``). The lane's launch rows are measured against
clk_word at the lane's output, which is this block's clk_word port, so the
data delays now count from the port. The 10 to 300 ps window is unchanged,
and the routed data paths have 134 ps of setup slack at the slow corner and
123 ps at the fast one (``build/flow``).

10.5 A derate of 5 % measured as 4.9999 %
-----------------------------------------

The first measurement summed the rounded increments of a four-digit timing
report. On a hold path of about 60 ps the rounding gave 4.9999 %, below the
specification's 5 % although the SDC sets exactly 5 %
(``build/flow/scratch``, reports of ``build/flow/try4``). Fix: the sessions
report six digits, the delay is the difference of two arrival times, and
the figure is printed with three decimals.

10.6 The fast Liberty files disagree with the slow ones
-------------------------------------------------------

With both corners loaded, OpenROAD warns (STA-1111) that arcs of the XOR,
XNOR and HA cells in the fast SIMPLE library are missing from the slow one.
The platform's fast file holds a newer release of that library than the
slow file. The flow's own fast-corner hold slack was 14.3 ps against 16.5 ps
from a session that loads the fast corner alone (``build/flow``). The
script's figures come from single-corner sessions only.

10.7 The flow ran on one thread under sign-off
----------------------------------------------

Sign-off starts every bench with OMP_NUM_THREADS=1, and GNU nproc obeys
that variable, so the flow script gave the flow one core. In the CI run of
commit f83a64b the detailed router ran on one thread for over 25 minutes,
and the flow and its planted fault would have taken CI past its 120-minute
limit, so the run was stopped. The same flow took 16 minutes on eight
threads (``build/flow8``). Fix: the script counts the cores with nproc
after removing the OpenMP variables, so it still obeys the CPU affinity.
The lane bench counts its block jobs the same way as before and runs them
one at a time under sign-off.

10.8 An unreadable report gave a derate of 0 and exit status 0
--------------------------------------------------------------

In a parser test of the clock-aware derate, a report whose path sections
could not be read gave ``derate_pct = 0.000`` and exit status 0. The parse
ran in a command substitution on the left of ``||``, where bash ignores
``set -e``, so the empty result went on into the ratio. The earlier figure
failed on such input only because awk stopped on a division by zero. Fix:
each parse in ``derate`` ends in ``|| exit 1``, and the ratio refuses any
line without its six fields or with no figure, with tests for collapsed,
cut and unknown-line reports.

11. Continuous integration
==========================

11.1 The model and lane benches ran their block runs one at a time
------------------------------------------------------------------

Sign-off starts every bench with OMP_NUM_THREADS=1, and the lane script took
its block job count from nproc, which obeys that variable. Under sign-off
the phase curve, the two pulse runs, the eight trip runs and the front-end
runs of each model and lane bench therefore ran one after another. On a
clean clone of commit a0ac204 with eight cores, with a model bench of
another clone beside it on three cores for part of the time, no model bench
finished within its 45 minutes, and the whole run took about 166 minutes. Fix: the
script counts the cores without the OpenMP variables, as the flow script
does (note 10.7). The phase curve of these benches steps the codes up only
and leaves the glitch sweeps out, because the pi bench runs both
directions and the sweeps at every corner and the two directions agreed
within 0.06 ps at tt (``build/sim/model_tt``). The superposition runs are
left out of the lane bench, which has no row on them. With three block
jobs the model bench took 896 s at tt and 2,483 CPU seconds
(``build/sim/model_tt``, before the step changes of note 11.3).

11.2 Two planted faults reran the longest benches
-------------------------------------------------

The DAC leg fault was caught by dac_step_max, a figure of the model bench,
so sign-off reran the model bench with its fit and training at three
corners. The SDC fault was caught by flow_derate, so the whole flow ran a
second time. In the same clean-clone run the DAC fault had not finished
after 60 minutes. Fix: each fault is aimed at the shortest bench that
catches it (the datasheet, section 6.6, gives the whole run's times).

11.3 Step caps of the trip and offset searches
----------------------------------------------

The eight trip runs of each model and lane bench took more CPU time than
their phase curve, and more than half of each went to the aperture
searches at a 0.25 ps step. Against the committed settings at tt, a
0.5 ps step in the aperture search gave 2.3573 ps against 2.3569 ps, and a
2 ps step in the trip search left the offset at -0.635 mV and moved the
DAC step from 3.137 to 3.131 mV (one search step of 0.1 mV at one code).
The trip run fell from 151 to 93 CPU seconds (``build/probe/trip``,
``trip05`` and ``trip2``, a slicer without mismatch). The offsets bench's
searches at a 2 ps step gave every one of the 32 seeds the same code and
offset before trim as at 1 ps, moved six residuals by one search step of
0.125 mV, left the worst residual at 3.062 mV and cut the bench from 1,399
to 885 CPU seconds at tt (``build/sim/slicer_tt`` and
``build/sim/slicer2p_tt``). The three steps are kept.

11.4 A 2 ps step aborted the phase curve
----------------------------------------

The three curve decks of the model and lane benches took about 9 CPU
minutes at tt. With a 2 ps maximum step, two of them stopped with
"timestep too small" on a quadrant select's branch current at 17 ns
(``build/probe/phase_up2p``). The curve decks keep the 1 ps step.

11.5 Three sign-off slots a core starved the niced benches
----------------------------------------------------------

With a slot a core, niced block benches that wait for the cores hold
slots, and the flow and two corners' model benches queue behind them. A
whole run with three slots a core (``signoff run -j 24`` on eight cores,
commit 8c6419b) started all 24 bench runs at once, with about a hundred
processes on eight cores. The niced benches then ran only as the others
left them cores. After 30 minutes only the logic bench (383 s) and two dac
benches (1,791 and 1,822 s against 40 minutes) had finished, and the
kickback benches, still in their trip runs, had passed their 30-minute
time-out, so the run was stopped. Fix: sign-off keeps its own slot a core,
so a bench's time runs from a start at which it gets a share of the cores.

11.6 The whole run took 105 minutes, and five benches used over half their time-outs
------------------------------------------------------------------------------------

In the CI run of commit 0d64a7d the specification's rows took 4,972 s on
eight cores, the faults 907 s and the whole run 6,278 s, against the
30-minute aim and 60 minutes. The lanes used 61 to 71 % of their 90-minute
time-outs, the flow 56 % of 75 minutes and the flow to the clock tree 51 %
of 30 minutes (datasheet, section 6.6). The block runs of the three lanes
and of the tt model bench finished together after about 20 minutes, and the
three lane transients then ran at nice 5 beside the ss and ff model
benches, the flow and the niced block benches. Each got about half a core
(18 CPU minutes in 34 minutes), so the lane cost 4.95 to 5.69 CPU s a bit
against 3.24 to 3.63 in the CI run of commit 1ac6b03. The flow started
after 35 minutes, fourth in the queue behind the ss and ff model benches
and the logic bench, and the flow to the clock tree after 67 minutes. Most
of the run is bound by the cores. The model and lane benches repeat the
same block runs at every corner, an estimated 30 CPU minutes a bench at tt
after the steps of notes 11.1 and 11.3 (41 measured before them), and the
slicer bench adds about 15 CPU minutes a corner (885 CPU s at tt,
``build/sim/slicer2p_tt``). The rows ended when the flow to the clock
tree, queued last, and the tt and ff pi benches, which run three decks at a
time, finished after 80 to 83 minutes. The planted faults took 907 s more,
set by the DFE select fault, whose phases bench ran at three corners on two
slots (906 s), ahead of the SDC fault's flow to the clock tree (730 s).
Fix: none yet. The levers are fewer CPU minutes in the block runs that the
model and lane benches share, the lane transients ahead of the block
benches, the flow to the clock tree earlier in the queue and the pi bench's
decks on every free core. The aim stands in ``signoff/pending``
(ci-wall-time).

11.7 The trip run searched 80 ps for an aperture of 2 to 4 ps
-------------------------------------------------------------

Each trip run searched codes 16 and 48 over the same 400 mV as code 32 and
the aperture over 80 ps at a 0.5 ps step, and the eight trip runs of each
model and lane bench were still the largest block-run item after the phase
curve (8 of 21 CPU minutes of the model bench at tt, ``build/probe/model_tt``).
Codes 16 and 48 are now searched over 100 mV on their own side of code 32's
trip point, ten steps of 0.1 mV, and the aperture over 20 ps around the
clock edge at a 1 ps step, seven steps of 0.16 ps; a result at either end
of a span fails the run. Side by side on the eight lane slicers at tt, the
trip run fell from 99 to 66 CPU seconds, every offset stayed as it was, the
DAC steps moved by 0.006 mV at most (one search step over 32 codes) and the
apertures by 0.08 ps at most, half the search's resolution
(``build/probe/trip``, ``v0`` and ``v3``). The apertures at ss are 3.6 to
3.8 ps (``build/probe/lane_new_ss``, a lane bench run with this change). Three clock
cycles a trip point in place of four moved every offset by about +0.5 mV
(``v2``), so the decision depends on the cycles before it and four are kept.
Every figure of this note is from the schematic.

11.8 A 2 ps step stopped the phase curve at a bench clock's corner
------------------------------------------------------------------

At 2 ps, two of the three up decks at tt stopped with "timestep too small"
at 17.08 and 17.95 ns, a corner of ck90's bench pulse, with the step
divided down to 2.5e-24 s on the quadrant select's branch current (note
11.4). Gear integration, a larger minimum breakpoint spacing, a smaller
minimum step and a 2 ps print step each left at least one deck stopped, and
1.9 ps stopped another (``build/probe/phase_caps``). At 2.5 ps all
eighteen curve decks of the pi bench ran at tt, ss and ff, and against the
1 ps curve the INL moved from 1.912 to 1.925 ps at tt, 3.815 to 3.807 ps at
ss and 3.697 to 3.625 ps at ff, every step by 0.1 ps at most, the edges by
0.2 ps at most, and the falling-edge period range stayed within 0.15 ps of
the datasheet's (``build/probe/pi_tt`` with ``pi25_tt``, and likewise at ss
and ff; the 1 ps curves at ss and ff were read from that run's deck logs).
Fix: the curve decks step at 2.5 ps, and a curve deck that still stops so
is rerun at 1 ps, which the bench prints as ``curve_decks_at_1ps``. The
glitch sweeps, whose figures are edge times just after a code step, keep
1 ps. Every figure of this note is from the schematic.

11.9 Niced block benches held the slots that the flow waited for
----------------------------------------------------------------

Sign-off starts bench runs in row order, a slot a core: the three lanes,
the three slicer benches, the ss pi bench and the tt model bench first, the
flow twelfth and the flow to the clock tree last. The slicer and pi
benches ran at nice 10 behind the lanes' and model benches' block runs, so
they held their slots longest, and the flow started 35 minutes into the CI
run of commit 0d64a7d. The lane transients ran at nice 5 beside those
block runs and got about half a core. First fix (commit 014e1f0): the
lane's transient, the flows and the logic bench at nice 0, the lane's block
runs at nice 2, the model bench's block runs and the block benches at nice
3, and the pi bench's nine decks at once, so that the benches queued first
leave their slots sooner. Note 11.13 gives that run.

11.10 One Icarus run held the unit tests for four minutes
---------------------------------------------------------

The bring-up module test ran every training case in one Icarus process, 228
s, and the unit tests took 5 minutes 7 s one suite after another. Fix: the
test takes ``+part=1`` to ``3`` (the typical lane with its scans and
restarts, the other h1 values, the failures), each part from its own reset
and with the centre code that the earlier cases left, and the three parts
run side by side with the other module tests; the script tests start with
them, and the model's compiles use every core. The same 135 module checks
and 821 unit checks pass, in 1 minute 53 s with benches running beside
them.

11.11 A bench script edited during its own run
----------------------------------------------

bash reads a script as it runs, so a lane bench and two pi benches whose
script was edited while they ran stopped at their ends with "syntax error
near unexpected token" (``build/probe/lane_tt``, ``pi_ss``, ``pi_ff``).
Their deck logs were complete, and the curves of note 11.8 were read from
them. Fix: trial runs are made from a copy of the tree.

11.12 A 1.5 ps step moved the pulse's first post-cursor by 0.5 mV
-----------------------------------------------------------------

The pulse pair of each model and lane bench and the lane's PRBS run are
whole-lane decks at a 1 ps cap (note 5.8). At 1.5 ps the first 0.8 ns of
the pulse deck took 655 time points against 912 and 51 s against 59 s,
but the pulse pair's cursors moved: h1 from -4.174 to -4.689 mV and h-1
from 1.775 to 2.162 mV at tt, h1 from -1.711 to -2.034 mV and h-1 from
4.402 to 4.951 mV at ss, with h0 within 0.11 mV and the clock-path shift
within 0.1 ps (``build/probe/pulse15`` against the pulse runs of the lane
benches of note 11.7), all on the schematic. The whole-lane decks keep the
1 ps cap.

11.13 Processes at nice 3 held the lanes' transients to part of a core
----------------------------------------------------------------------

In the CI run of commit 014e1f0 (notes 11.7 to 11.10 in) the whole run took
4,528 s: build and unit tests 2.5 minutes, the specification's rows 3,691 s
against 4,972 s and the faults 690 s, set by the DFE select fault's phases
benches (686 s) and the SDC fault's flow to the clock tree (677 s), both
read from their folders' times. The lanes ended after 45.6, 47.6
and 49.0 minutes at ss, tt and ff against their 90-minute time-out, and the
flow took 40.4 of its 75 minutes from its start 21.1 minutes in; every
other bench used less than half of its time-out, the flow to the clock tree
14.5 of 30 minutes (table below, minutes from the start of the rows, read
from the times of each run's command files). The
lanes' block runs ended after 17 minutes, and their transients then ran 28
to 32 minutes for 228 bits of the schematic lane at 4.6 to 5.0 CPU seconds
a bit: a nice-0
process gets a core only where the processes beside it weigh little, and
the model benches' block runs, the dac, phases and pi benches and the
flow's router threads beside them, at nice 0 and 3, held the load average
near 50 in the first ten minutes and between 14 and 28 until the lanes ended.
The flow's detailed routing ran beside the three transients. Fix: the model
bench's block runs and the block benches run at nice 8, so that each weighs
a sixth of a nice-0 process, and the flow to the clock tree, whose row comes
first of the project's rows now, starts right after the flow.

========= ====== ====== ====== ========
bench     corner start  end    time-out
========= ====== ====== ====== ========
lane      ff     0.0    49.0   90
lane      ss     0.0    45.6   90
lane      tt     0.0    47.6   90
model     tt     0.0    19.8   45
pi        ss     0.0    13.9   100
slicer    ff     0.0    21.1   100
slicer    ss     0.0    22.6   100
slicer    tt     0.0    20.6   100
model     ss     14.0   27.2   45
model     ff     19.8   30.8   45
logic     tt     20.6   24.5   20
flow      tt     21.1   61.5   75
kickback  tt     22.6   29.4   30
kickback  ss     24.5   30.8   30
kickback  ff     27.2   31.7   30
phases    tt     29.4   39.8   100
phases    ff     30.8   43.5   100
phases    ss     30.8   42.6   100
dac       tt     31.8   34.5   40
dac       ss     34.5   37.8   40
dac       ff     37.8   41.9   40
pi        tt     39.8   47.6   100
pi        ff     41.9   49.1   100
flow_cts  tt     42.6   57.0   30
========= ====== ====== ====== ========

11.14 At nice 8 the tt model bench and the flow's start came late
-----------------------------------------------------------------

In the CI run of commit fe45665 the whole run took 4,379 s: build, unit
tests and lock check 158 s, the rows 3,608 s and the faults 613 s
(datasheet, section 6.6, gives each bench's times). The lanes' block runs
ended after 11.5 minutes against 17, and their transients got their cores:
the lanes ended after 30.1 to 32.1 of their 90 minutes, at 4.54 to 4.90
CPU seconds a bit on the schematic lane.
The flow to the clock tree took 13.2 of its 30 minutes and the flow 32.5 of
its 75. But the slicer benches, at nice 8 beside the lanes' block runs,
ended after 27 to 29 minutes against 21 to 23, so the flow, twelfth in the
queue, started 27.7 minutes in against 21.1 and ended the rows at 60.1
minutes, and the tt model bench, started at once at nice 8, took 25.3 of
its 45 minutes, over half.

The rows are bound by the cores, and nice levels only move which bench is
late: at nice 3 the lanes and the flow were, at nice 8 the tt model bench.
Run one bench at a time at tt, some beside trial decks, the model bench
took 1,280 CPU s before notes 11.7 and 11.8, the pi bench 926, the slicer
bench 697, the dac bench 534, the phases bench 259 and the kickback bench
224 (``build/probe/cpu``), and the flow to the clock tree 933
(``build/probe/flow_cts``). The lane bench, not measured alone here, is
about the model bench less its superposition runs plus 228 bits at about
3.3 CPU s. At three corners these come to about 300 CPU minutes without
the flows, whose own was not measured, about 40 minutes on eight cores, and
the large decks run about 1.4 times slower beside each other (the lanes'
4.5 to 4.9 CPU s a bit against 3.3). Notes 11.7 and 11.8 took about 40 CPU
minutes of it. Of what is left, the whole-lane decks at a 1 ps step, the
two pulse runs of each model and lane bench and the lane's PRBS run, are
more than a quarter, the block runs that the lane bench repeats from the
model bench about an eighth, and the slicer bench's 32 seeds about a
seventh. A 1.5 or 2 ps step in the whole-lane decks moved the pulse's
cursors or the ss eye beyond what note 5.8 allows (note 11.12), so 60
minutes waits for a cheaper lane deck or fewer block runs; the aim stands
in ``signoff/pending`` (ci-wall-time).

11.15 Block runs at nice 8 beside the lanes moved the late bench to the flows
-----------------------------------------------------------------------------

The model bench now runs at nice 0 and every block run of the model and
lane benches at nice 8, level with the block benches, so that the tt model
bench shares the cores evenly with the lanes' block runs. In the CI run of
commit 391b8ba, which also carries the slicer's transient noise runs and the
new slicer and interpolator, the rows took 3,611 s. The tt model bench took
20.5 of its 45 minutes against 25.3, and the ss and ff model benches 20.4
and 18.4. The lanes' block runs took 20 to 22 minutes, and the lanes ended
after 41.1 to 47.0 of their 90 minutes, the ff lane over half. The flow
started 21.6 minutes in against 27.7 but took 38.6 of its 75 minutes, and
the flow to the clock tree 15.7 of its 30, both over half, because they ran
beside the lanes' transients and the block benches (datasheet, section 6.6).
The faults of that run were not timed, because the run was stopped after
the opening's stale pending row failed the rows. The CI run of commit
f7aa0bf, with the same benches, took 3,899 s in all: the rows 3,154 s, with
every bench inside half of its time-out (the ff lane 40.3 of 90 minutes, the
flow 32.4 of 75 and the tt model bench 18.6 of 45), and the faults 601 s.
The two runs differ only in how the benches fell beside each other on the
cores. Fix: none yet. The rows are still bound by the cores, and the aim
stands in ``signoff/pending`` (ci-wall-time).

11.16 The clock-path jitter bench lost the mixer cells' devices
----------------------------------------------------------------

ngspice gives an instance of a subcircuit defined inside another the type
letter again, so in ``spice/pi.sp`` as written, where mixer_cell is defined
inside pi, the device xpi.xcell0.nqp1 is ``n.xpi.n.xcell0.nqp1``. Sign-off's
netlist moves the inner definition to the top level, where the name is
``n.xpi.xcell0.nqp1``. The crossings' runs take the cells as written, so
the bench's saves of the mixer cells' gm and gds came back empty there and
the model bench stopped at every crossing. Fix: the bench moves nested
definitions to the top level before its decks include the netlist, so both
forms give the same names. At tt the cells as written and sign-off's
netlist both give 0.206 ps rms with a standard error of 0.019 ps, the
figure of the model bench of commit f48fd08 (``build/x4cj`` and
``build/x6cj``, schematic).
