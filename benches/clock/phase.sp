* phase.sp   interpolator phase and code-step glitches
* ============================================================================
* phase.sp   interpolator phase and code-step glitches
* ============================================================================
* Template for phase.sh, which fills in the header, the netlist, the enable
* and select sources and the measures. Four receivers drive one interpolator,
* and the other three interpolators of the lane are a capacitor on each
* receiver. div4 runs on the output, so that a code step that adds or drops
* an edge shows in clk_word.

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Bench clocks, 5 GHz behind 50 ohm, 20 ps from 10 to 90 %
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vck0   ck0s   0 pulse(0 {vdd} 100p 25p 25p 75p 200p)
Vck90  ck90s  0 pulse(0 {vdd} 150p 25p 25p 75p 200p)
Vck180 ck180s 0 pulse(0 {vdd} 200p 25p 25p 75p 200p)
Vck270 ck270s 0 pulse(0 {vdd} 250p 25p 25p 75p 200p)
Rck0   ck0s   ck0   {50*rscale}
Rck90  ck90s  ck90  {50*rscale}
Rck180 ck180s ck180 {50*rscale}
Rck270 ck270s ck270 {50*rscale}

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
Xrx0 ck0   m0   vdd 0 clk_rx
Xrx1 ck90  m90  vdd 0 clk_rx
Xrx2 ck180 m180 vdd 0 clk_rx
Xrx3 ck270 m270 vdd 0 clk_rx

* ----------------------------------------------------------------------------
* Interpolator 0, its enables and selects from the logic's flip-flops
* ----------------------------------------------------------------------------
@SOURCES@
Xpi0 m0 m90 m180 m270 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12
+ en13 en14 en15 qi qq out0 vdd 0 pi
Xdiv out0 clk_word vdd 0 div4

* ----------------------------------------------------------------------------
* Loads: two slicer clocks, a select latch, div4 and wire
* ----------------------------------------------------------------------------
* Each slicer clock takes 2.9 fF at tt in place of 0.75 fF, from the charge
* of its clock edge.
Cl0 out0 0 {14.5f*cscale}
Cw_ck0   ck0   0 {cwire*wirefactor}
Cw_ck90  ck90  0 {cwire*wirefactor}
Cw_ck180 ck180 0 {cwire*wirefactor}
Cw_ck270 ck270 0 {cwire*wirefactor}
Cw_m0    m0    0 {4*cwire*wirefactor}
Cw_m90   m90   0 {4*cwire*wirefactor}
Cw_m180  m180  0 {4*cwire*wirefactor}
Cw_m270  m270  0 {4*cwire*wirefactor}

* the other three interpolators on each receiver
Cpi_m0   m0    0 {3f*cscale}
Cpi_m90  m90   0 {3f*cscale}
Cpi_m180 m180  0 {3f*cscale}
Cpi_m270 m270  0 {3f*cscale}
Cw_out0  out0  0 {cwire*wirefactor}
Cw_word  clk_word 0 {cwire*wirefactor}
Cl_word  clk_word 0 {2f*cscale}

.control
set noaskquit
@MEASURES@
quit
.endc
.end
