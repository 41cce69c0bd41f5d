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
budget. Fix: none yet. The lane bench measures each slicer's step at the
lane's own common mode and sets its codes from it. A trim common mode that
tracks the CTLE 2 output is the planned fix (``build/phase_dev/trip_ff``).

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

4.3 Interpolator INL above the 3 ps design target at tt and ff
--------------------------------------------------------------

Faster receiver edges at ff overlap less, and the curve in each quadrant
turns S-shaped. INL is 3.13 ps at ss, 3.53 ps at tt and 5.87 ps at ff, with
steps up to 6.6 ps at ff (``build/clock_dev/ph_*``). The specification's
8 ps at ss is met. Fix: none yet. Slower mixer inputs at ff are the next
trial, traded against the clock path delay at ss.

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
------------------------------------------------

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
