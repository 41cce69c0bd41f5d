* ============================================================================
* bias_gen.sp   constant-gm CTLE tail bias and termination common mode
* ============================================================================

.subckt bias_gen ibias vbn vcm vdd vss

* ----------------------------------------------------------------------------
* Constant-gm tail bias
* ----------------------------------------------------------------------------
* The tail current is set against Rgm, a resistor of the same kind as the
* CTLE loads, so the stages' gm times their load holds over the resistor
* corners instead of following a fixed reference. The tails mirror Nbo, a
* diode apart from the loop at half the old density, so their vdsat is low
* enough for ss with R and C at 0.85 while the loop itself runs dense.
Nref      nref   nref   vss   vss  nmos_lvt  nfin=4  l=20n    $ 12 uA/fin: the dense loop adds less current hot than the old 8 uA/fin
Ngm       pgm    nref   ngm   vss  nmos_lvt  nfin=16 l=20n    $ four times Nref, sets gm = f(4)/Rgm
Rgm       ngm    vss    {2.21k*rscale}                      $ 47.2, 46.8 and 53.4 uA in Nref at tt, ss and ff (build/biasop)
Npd       pgm    pgm    vdd   vdd  pmos_lvt  nfin=16 l=20n    $ vsg ~0.33 V at tt, leaves Ngm 0.17 V of vds or more
Npm       nref   pgm    vdd   vdd  pmos_lvt  nfin=16 l=20n    $ matches Npd
Npo       nbo    pgm    vdd   vdd  pmos_lvt  nfin=8  l=20n    $ half the loop current, 24.9 uA at tt
Nbo       nbo    nbo    vss   vss  nmos_lvt  nfin=6  l=20n    $ 4 uA/fin, tails at 70 and 140 fins run at the same density
Rflt      nbo    vbn    {20k*rscale}                        $ with Cflt, filters tail kickback off vbn
Cflt      vbn    vss    {1p*cscale}                         $ 8 MHz corner with Rflt, far below the data rate

* ----------------------------------------------------------------------------
* Start-up from the 50 uA reference
* ----------------------------------------------------------------------------
* The loop also holds at zero current. Nsn senses the pmos mirror's current
* against Nsx's share of the reference: with no loop current xsu falls, the
* inverter lifts xsb to vdd and Nsi feeds nref from the supply. Once the
* mirror runs, Nsn holds xsu within 54 mV of vdd, xsb sits at ground and Nsi's
* gate is the full nref below its source, so the start-up takes no part in
* the operating point and does not depend on a threshold margin.
Nst       ibias  ibias  vss   vss  nmos_lvt  nfin=24 l=20n    $ 2 uA/fin reference diode for Nsx
Nsx       xsu    ibias  vss   vss  nmos_lvt  nfin=1  l=20n    $ 2 uA sink, a 24th of the reference
Nsn       xsu    pgm    vdd   vdd  pmos_lvt  nfin=2  l=20n    $ 2.3 to 2.5 uA in triode: xsu 30 to 54 mV under vdd (build/biasop)
Nvp       xsb    xsu    vdd   vdd  pmos_rvt  nfin=1  l=20n    $ rvt, off with xsu 54 mV under vdd
Nvn       xsb    xsu    vss   vss  nmos_rvt  nfin=1  l=20n    $ rvt, pulls xsb to ground once the mirror runs
Nsi       vdd    xsb    nref  vss  nmos_lvt  nfin=2  l=20n    $ feeds nref from the supply until the mirror runs

* ----------------------------------------------------------------------------
* Termination common mode
* ----------------------------------------------------------------------------
* vcm is 0.8 vdd, because CTLE 1's lvt pair sits about 60 mV higher than
* an slvt pair and its tails need the room at 0.665 V.
Rcmtop    vdd    vcm    {2k*rscale}                         $ 70 uA divider, 1.6 k Thevenin
Rcmbot    vcm    vss    {8k*rscale}                         $ sets vcm = 0.8 vdd, CTLE 1 tail vds 0.207 V at ss
Ccm       vcm    vss    {2p*cscale}                         $ holds vcm against the pads' common mode

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------
Cw_nref   nref   vss  {cwire*wirefactor}
Cw_pgm    pgm    vss  {cwire*wirefactor}
Cw_ngm    ngm    vss  {cwire*wirefactor}
Cw_nbo    nbo    vss  {cwire*wirefactor}
Cw_xsu    xsu    vss  {cwire*wirefactor}
Cw_xsb    xsb    vss  {cwire*wirefactor}

.ends bias_gen
