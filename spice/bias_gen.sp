* ============================================================================
* bias_gen.sp   CTLE tail bias and termination common mode
* ============================================================================

.subckt bias_gen ibias vbn vcm vdd vss

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
Nref      ibias  ibias  vss  vss  nmos_lvt nfin=6 l=20n    $ 50 uA at ~8 uA/fin, gm/ID ~10, vov ~90 mV
Rflt      ibias  vbn    {20k*rscale}                       $ with Cflt, filters tail kickback off vbn
Cflt      vbn    vss    {1p*cscale}                        $ 8 MHz corner with Rflt, far below the data rate

* ----------------------------------------------------------------------------
* Termination common mode
* ----------------------------------------------------------------------------
* vcm is 0.7 vdd, so CTLE 1 keeps its tails out of triode at 0.665 V.
Rcmtop    vdd    vcm    {3k*rscale}                        $ 70 uA divider, 2.1 k Thevenin
Rcmbot    vcm    vss    {7k*rscale}                        $ sets vcm = 0.7 vdd
Ccm       vcm    vss    {2p*cscale}                        $ holds vcm against the pads' common mode

.ends bias_gen
