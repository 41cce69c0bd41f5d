# Four-phase DFE bench

`phases.sh` connects four rx_phase cells in their ring (d3 to phase 0, d0 to
phase 1 and so on) and measures how long each latched decision stays steady
around the edge on which the demux takes it. It is called as

    bash benches/phases/phases.sh HEADER NETLIST RUNDIR

with NETLIST holding the leaf cells. rx_phase.sp is included from spice/.

The clocks are four 5 GHz bench sources, 50 ps apart, with 25 ps edges behind
50 ohm. The input is driven through 300 ohm per side at the slicer input
common mode of the corner, which an operating point of the front end gives.
A trip run of a slicer without mismatch at that common mode measures the two
thresholds, the up DACs at code 48 (about +46 mV) and the dn DACs at code 16
(about -46 mV). The input is PRBS-7 (140 bits) as h0 a(n) + h1 a(n-1), with
h0 and h1 chosen so that a bit after its equal lies 5 mV beyond the
threshold of the branch taken (the larger of the two thresholds sets it), and
a bit after its opposite lies at +-5 mV. The slicer is then at its slowest,
and the +-5 mV samples lie between the two thresholds, so the branch not taken
disagrees with the one taken and the select inverts sel, the case that the
latches are there to contain. Bit centres sit one aperture delay, from the
same trip run, after the clock edges. Each d[k] carries 0.5 fF for its demux
flip-flop.

`make phases CORNER=ss` runs the bench at one corner through `signoff sim`.
`PHASES_OVERDRIVE_MV` sets another overdrive. At 3 mV the typical corner
gave wrong decisions (see the design failures, section 5).

The figures below are printed as `name = value`.

| figure | meaning |
|---|---|
| common_mode_v | slicer input common mode from the front end's operating point |
| threshold_up_mv, threshold_dn_mv | thresholds of the up and dn slicers at their codes |
| stimulus_h0_mv, stimulus_h1_mv | cursors of the stimulus |
| setup_dk_ps, hold_dk_ps | shortest time from the last change of d[k] to its capture edge, and from the edge to the next change |
| window_dk_ps | the smaller of the two |
| captures | captures checked after the first 12 bits |
| wrong_decisions | captures that differ from the bit sampled by that phase |
| supply_uw | mean vdd power of the four phases |

d0 and d3 are taken on the falling edge of ck0, d1 and d2 on its rising
edge. Every change of d[k] counts, so a glitch while a latch is transparent
shortens the window.

`miyori stimulus` writes the stimulus and `miyori measure` measures the
waveforms. Their known-answer tests are part of the model tests
(`tests/model/test_window.cpp`). `test_window.sh` checks the script's
arguments without simulating, and the two subcommands with the options and
figures that the script uses.
