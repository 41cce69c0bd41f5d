* ============================================================================
* ctle_stage.sp   source-degenerated CML equaliser stage
* ============================================================================

.subckt ctle_stage inp inn outp outn vbn vdd vss
+ nin=72 ntail=70 rl=280 rs=600 cs=120f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Rlp       vdd   outp  {rl*rscale}                         $ 280 (CTLE 1) drops 80 mV, 325 (CTLE 2) 190 mV for 0.45-0.55 V
Rln       vdd   outn  {rl*rscale}                         $ 280 (CTLE 1) drops 80 mV, 325 (CTLE 2) 190 mV for 0.45-0.55 V

* ----------------------------------------------------------------------------
* Input pair, outputs crossed
* ----------------------------------------------------------------------------
* inp pulls outn down, so the drains are swapped to keep the stage
* non-inverting from inp/inn to outp/outn.
Ninp      outn  inp   srcp  vss  nmos_lvt  nfin={nin} l=20n   $ lvt, sources ~60 mV under slvt, CTLE 2 vds >= 0.22 V at ss
Ninn      outp  inn   srcn  vss  nmos_lvt  nfin={nin} l=20n   $ lvt, sources ~60 mV under slvt, CTLE 2 vds >= 0.22 V at ss

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
Rdeg      srcp  srcn  {rs*rscale}                         $ 1 + gm rs/2 = 2.35 (4.5 mS, 600 ohm), about 7 dB of peaking
Cdeg      srcp  srcn  {cs*cscale}                         $ zero near 2.2 GHz, pole near 5 GHz

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
Ntailp    srcp  vbn   vss   vss  nmos_lvt nfin={ntail} l=20n  $ 4 uA/fin as bias_gen's Nbo, 12 to 16 mV over vdsat at ss with R and C at 0.85 (build/x1)
Ntailn    srcn  vbn   vss   vss  nmos_lvt nfin={ntail} l=20n  $ matches Ntailp

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------
Cw_srcp   srcp  vss  {cwire*wirefactor}
Cw_srcn   srcn  vss  {cwire*wirefactor}

.ends ctle_stage
