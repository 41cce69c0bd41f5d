* ============================================================================
* slicer.sp   StrongARM slicer with trim pair and SR latch
* ============================================================================

.subckt slicer inp inn trimp trimn clk q qb vdd vss dvtp=0 dvtn=0

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------

Ntail    tail  clk   vss   vss   nmos_lvt  nfin=16 l=20n                  $ equal to the pair, lower overdrive raises the gain to 2.5 at ss
Ninp     dp    inp   tail  vss   nmos_lvt  nfin=16 l=20n delvtrand={dvtp} $ lvt at the 0.45 V ss common mode, 16 fins as kickback at ff allows
Ninn     dn    inn   tail  vss   nmos_lvt  nfin=16 l=20n delvtrand={dvtn} $ matches Ninp
Ntrimp   dn    trimp tail  vss   nmos_lvt  nfin=8  l=20n                  $ pair's flavour, half the pair for a 2.8 to 3.2 mV DAC step
Ntrimn   dp    trimn tail  vss   nmos_lvt  nfin=8  l=20n                  $ matches Ntrimp

Nlatn    outn  outp  dp    vss   nmos_rvt  nfin=12 l=20n                  $ rvt lets dp fall further before regeneration
Nlatp    outp  outn  dn    vss   nmos_rvt  nfin=12 l=20n                  $ matches Nlatn
Nplatn   outn  outp  vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ restores the high side, 0.7 of the latch nmos
Nplatp   outp  outn  vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ matches Nplatn

Npprn    outn  clk   vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ precharges the output within half a 5 GHz cycle
Npprp    outp  clk   vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ matches Npprn
Npprdp   dp    clk   vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ dp within 1.3 mV of vdd 25 ps into reset at ss
Npprdn   dn    clk   vdd   vdd   pmos_lvt  nfin=8  l=20n                  $ matches Npprdp

* Integrating capacitors, ideal because the kit has no capacitor device.
* They return to vdd, where dp and dn are precharged, so they hold no charge
* in reset and the noise bench's ground charge counts them.
Cint_dp  dp    vdd   {1.8f*cscale}                                        $ 1.8 fF leaves 27.2 ps of DFE window at ss with doubled wires (design failures, note 3.18)
Cint_dn  dn    vdd   {1.8f*cscale}                                        $ matches Cint_dp

* ----------------------------------------------------------------------------
* Set and reset buffers
* ----------------------------------------------------------------------------

* A nand latch straight on outn/outp held its old state, because both outputs
* dip together before they split and the half-switched gates fed back. Here
* skewed buffers carry the decision, and the one latch device on each of
* outn/outp is a pmos that stays nearly off through the dip.

Nbnp     setx  outn  vdd   vdd   pmos_lvt  nfin=2  l=20n                  $ strong pull-up, trips early as outn falls
Nbnn     setx  outn  vss   vss   nmos_lvt  nfin=1  l=20n                  $ weak pull-down of the skewed buffer
Nbpp     rstx  outp  vdd   vdd   pmos_lvt  nfin=2  l=20n                  $ matches Nbnp
Nbpn     rstx  outp  vss   vss   nmos_lvt  nfin=1  l=20n                  $ matches Nbnn

* ----------------------------------------------------------------------------
* Output latch, holds the decision through precharge
* ----------------------------------------------------------------------------

Npqu     q     outn  vdd   vdd   pmos_lvt  nfin=2  l=20n                  $ sets q one gate after the core
Nqd      q     rstx  vss   vss   nmos_lvt  nfin=2  l=20n                  $ resets q through the buffer
Npqbu    qb    outp  vdd   vdd   pmos_lvt  nfin=2  l=20n                  $ matches Npqu
Nqbd     qb    setx  vss   vss   nmos_lvt  nfin=2  l=20n                  $ matches Nqd

Npkq     q     qb    vdd   vdd   pmos_rvt  nfin=1  l=20n                  $ keeper, weaker than the set and reset devices
Nkq      q     qb    vss   vss   nmos_rvt  nfin=1  l=20n                  $ keeper, weaker than the set and reset devices
Npkqb    qb    q     vdd   vdd   pmos_rvt  nfin=1  l=20n                  $ matches Npkq
Nkqb     qb    q     vss   vss   nmos_rvt  nfin=1  l=20n                  $ matches Nkq

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_tail  tail  vss {cwire*wirefactor}
Cw_dp    dp    vss {cwire*wirefactor}
Cw_dn    dn    vss {cwire*wirefactor}
Cw_outp  outp  vss {cwire*wirefactor}
Cw_outn  outn  vss {cwire*wirefactor}
Cw_setx  setx  vss {cwire*wirefactor}
Cw_rstx  rstx  vss {cwire*wirefactor}

.ends slicer
