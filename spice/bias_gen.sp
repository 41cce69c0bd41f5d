* ============================================================================
* bias_gen.sp   constant-gm CTLE tail bias and termination common mode
* ============================================================================

.subckt bias_gen ibias vbn vcm vdd vss

* ----------------------------------------------------------------------------
* Constant-gm tail bias
* ----------------------------------------------------------------------------
* The tail current is set against Rgm, a resistor of the same kind as the
* CTLE loads, so the stages' gm times their load holds over the resistor
* corners instead of following a fixed reference.
Nref      nref   nref   vss   vss  nmos_lvt  nfin=6  l=20n    $ 50 uA at tt, the old reference's 8 uA/fin kept for the tails
Ngm       pgm    nref   ngm   vss  nmos_lvt  nfin=24 l=20n    $ four times Nref, sets gm = f(4)/Rgm
Rgm       ngm    vss    {1.8k*rscale}                       $ 50 uA at tt, 54 uA at ss and 55 uA at ff (build/fe/bias, model_*_t1)
Npd       pgm    pgm    vdd   vdd  pmos_lvt  nfin=16 l=20n    $ vsg ~0.33 V at tt, leaves Ngm 0.17 V of vds or more
Npm       nref   pgm    vdd   vdd  pmos_lvt  nfin=16 l=20n    $ matches Npd
Rflt      nref   vbn    {20k*rscale}                        $ with Cflt, filters tail kickback off vbn
Cflt      vbn    vss    {1p*cscale}                         $ 8 MHz corner with Rflt, far below the data rate

* ----------------------------------------------------------------------------
* Start-up from the 50 uA reference
* ----------------------------------------------------------------------------
* The loop also holds at zero current. Nsu feeds the pmos diode into nref
* while nref sits below the reference diode, and is cut off by 56 mV or more
* once the loop runs, because Nst is four times Nref's width.
Nst       ibias  ibias  vss   vss  nmos_lvt  nfin=24 l=20n    $ 2 uA/fin, 56 to 161 mV under nref over corners and crossings
Nsu       pgm    ibias  nref  vss  nmos_lvt  nfin=2  l=20n    $ an rvt fin left tt and ff off after a supply ramp (build/fe/startup)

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

.ends bias_gen
