* ============================================================================
* rx_term.sp   pad termination, isolation switches and calibration short
* ============================================================================

.subckt rx_term inp inn outp outn vcm cal_short vdd vss

* ----------------------------------------------------------------------------
* Pads
* ----------------------------------------------------------------------------
Cpadp     inp   vss  {150f*cscale}                       $ pad, ESD diodes and bump, per leg
Cpadn     inn   vss  {150f*cscale}                       $ pad, ESD diodes and bump, per leg

* ----------------------------------------------------------------------------
* Termination with a 0.3 tap
* ----------------------------------------------------------------------------
* The 50 ohm leg is split 35 + 15 ohm so that CTLE 1 sees 0.3 of the pad
* swing (-10.5 dB at every frequency). The ratio holds over rscale. Most of
* the front end's noise arises after the tap, so the tap is set as high as
* the threshold reach allows at the corner with the largest eye.
Rtopp     inp   tapp  {35*rscale}                        $ upper part of the 50 ohm leg
Rbotp     tapp  vcm   {15*rscale}                        $ lower part, 0.3 tap, eye ~100 mV at tt (build/fe/t_rs300_cs140f)
Rtopn     inn   tapn  {35*rscale}                        $ upper part of the 50 ohm leg
Rbotn     tapn  vcm   {15*rscale}                        $ lower part, 0.3 tap, eye ~100 mV at tt (build/fe/t_rs300_cs140f)

* ----------------------------------------------------------------------------
* Series isolation switches
* ----------------------------------------------------------------------------
* Near vcm the pmos carries most of the conductance, so it is the wide half.
Nsp_p     tapp  cal_short  outp  vdd  pmos_slvt nfin=480 l=20n   $ ~10 k/fin at ss vcm, 26 ohm at ss with the nmos
Nsn_p     tapp  calb       outp  vss  nmos_slvt nfin=96  l=20n   $ vgs only ~0.2 V at vcm, adds ~10 % conductance
Nsp_n     tapn  cal_short  outn  vdd  pmos_slvt nfin=480 l=20n   $ ~10 k/fin at ss vcm, 26 ohm at ss with the nmos
Nsn_n     tapn  calb       outn  vss  nmos_slvt nfin=96  l=20n   $ vgs only ~0.2 V at vcm, adds ~10 % conductance

* ----------------------------------------------------------------------------
* Calibration short to vcm
* ----------------------------------------------------------------------------
Ncp_p     outp  calb       vcm   vdd  pmos_slvt nfin=32 l=20n    $ ~300 ohm, keeps the open switch's leakage under 1 mV
Ncn_p     outp  cal_short  vcm   vss  nmos_slvt nfin=32 l=20n    $ pairs the pmos, charge injection roughly cancels
Ncp_n     outn  calb       vcm   vdd  pmos_slvt nfin=32 l=20n    $ ~300 ohm, keeps the open switch's leakage under 1 mV
Ncn_n     outn  cal_short  vcm   vss  nmos_slvt nfin=32 l=20n    $ pairs the pmos, charge injection roughly cancels

* ----------------------------------------------------------------------------
* Control inverter
* ----------------------------------------------------------------------------
Nip       calb  cal_short  vdd   vdd  pmos_lvt nfin=4 l=20n      $ static level, drives 96+32 fins of gate
Nin       calb  cal_short  vss   vss  nmos_lvt nfin=2 l=20n      $ static level, half the pmos

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------
Cw_tapp   tapp  vss  {cwire*wirefactor}
Cw_tapn   tapn  vss  {cwire*wirefactor}
Cw_calb   calb  vss  {cwire*wirefactor}

.ends rx_term
