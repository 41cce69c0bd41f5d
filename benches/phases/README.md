# Four-phase DFE bench

`phases.sh` connects four rx_phase cells in their ring (d3 to phase 0, d0 to
phase 1 and so on) and measures how long each latched decision stays steady
around the edge on which the demux takes it. It is called as

    bash benches/phases/phases.sh HEADER NETLIST RUNDIR

with NETLIST holding the leaf cells. rx_phase.sp is included from spice/.

The clocks are four 5 GHz bench sources, 50 ps apart, with 25 ps edges behind
50 ohm. The input is PRBS-7 (140 bits) as h0 a(n) + h1 a(n-1) with
h0 = 45 mV and h1 = 20 mV, driven through 300 ohm per side at 0.50 V common
mode. The up DACs are at code 43 (+33 mV) and the dn DACs at code 21
(-33 mV), so the +-25 mV samples that follow an opposite bit lie between the
two thresholds. The branch not taken then disagrees with the one taken and
the select inverts sel, the case that the latches are there to contain.
Every decision still has 32 mV of margin. Each d[k] carries 0.5 fF for its
demux flip-flop.

The figures below are printed as `name = value`.

| figure | meaning |
|---|---|
| setup_dk_ps, hold_dk_ps | shortest time from the last change of d[k] to its capture edge, and from the edge to the next change |
| window_dk_ps | the smaller of the two |
| captures | captures checked after the first 12 bits |
| wrong_decisions | captures that differ from the bit sampled by that phase |
| supply_uw | mean vdd power of the four phases |

d0 and d3 are taken on the falling edge of ck0, d1 and d2 on its rising
edge. Every change of d[k] counts, so a glitch while a latch is transparent
shortens the window.

`window.cpp` writes the stimulus and measures the waveforms. `test_window.sh`
checks it on known waveforms, a flipped bit, the PRBS-7 sequence and bad
input.
