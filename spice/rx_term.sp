* ============================================================================
* rx_term.sp   pad termination, gain taps and calibration short
* ============================================================================

.subckt rx_term inp inn outp outn vcm cal_short gsel0 gsel1 gsel2 gsel3 gsel4
+ gsel5 gsel6 gsel7 vdd vss

* ----------------------------------------------------------------------------
* Pads
* ----------------------------------------------------------------------------
Cpadp     inp   vss  {150f*cscale}                       $ pad, ESD diodes and bump, per leg
Cpadn     inn   vss  {150f*cscale}                       $ pad, ESD diodes and bump, per leg

* ----------------------------------------------------------------------------
* Termination string with eight gain taps
* ----------------------------------------------------------------------------
* Each 50 ohm leg is a string whose taps sit at 0.267 x 10^((k - 3) 1.5 / 20)
* of the pad swing, 1.5 dB apart from 0.159 (code 0) to 0.534 (code 7). The
* range sits 1 dB under the former fixed 0.3 tap, because both of its ends
* are trained at the resistor crossings and each end's eye must leave the
* threshold reach 3 mV of DAC to spare (design failures, note 9.11). The
* ratios hold over rscale, and the pads see 50 ohm at every code. Most of
* the front end's noise arises after the tap, so the code raises the signal
* and hardly the noise.
Rp8       inp   p7    {23.326*rscale}          $ pad to tap 7
Rp7       p7    p6    {4.231*rscale}           $ 0.534 to 0.449
Rp6       p6    p5    {3.560*rscale}           $ 0.449 to 0.378
Rp5       p5    p4    {2.995*rscale}           $ 0.378 to 0.318
Rp4       p4    p3    {2.520*rscale}           $ 0.318 to 0.267
Rp3       p3    p2    {2.120*rscale}           $ 0.267 to 0.225
Rp2       p2    p1    {1.784*rscale}           $ 0.225 to 0.189
Rp1       p1    p0    {1.501*rscale}           $ 0.189 to 0.159
Rp0       p0    vcm   {7.963*rscale}           $ tap 0 to vcm
Rn8       inn   n7    {23.326*rscale}          $ pad to tap 7
Rn7       n7    n6    {4.231*rscale}           $ 0.534 to 0.449
Rn6       n6    n5    {3.560*rscale}           $ 0.449 to 0.378
Rn5       n5    n4    {2.995*rscale}           $ 0.378 to 0.318
Rn4       n4    n3    {2.520*rscale}           $ 0.318 to 0.267
Rn3       n3    n2    {2.120*rscale}           $ 0.267 to 0.225
Rn2       n2    n1    {1.784*rscale}           $ 0.225 to 0.189
Rn1       n1    n0    {1.501*rscale}           $ 0.189 to 0.159
Rn0       n0    vcm   {7.963*rscale}           $ tap 0 to vcm

* ----------------------------------------------------------------------------
* Tap selection and isolation, one-hot from the logic
* ----------------------------------------------------------------------------
* The taps sit at vcm (0.8 vdd), where an nmos has too little vgs to add
* conductance, so each select is a pmos alone. It conducts when its gsel is
* high and cal_short is low, so the selects are also the isolation switches.
Nsel0p    p0    gb0   outp  vdd  pmos_slvt nfin=256 l=20n   $ 30, 45, 23 ohm at tt, ss, ff (build/term, termination bench)
Nsel1p    p1    gb1   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel2p    p2    gb2   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel3p    p3    gb3   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel4p    p4    gb4   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel5p    p5    gb5   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel6p    p6    gb6   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel7p    p7    gb7   outp  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel0n    n0    gb0   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel1n    n1    gb1   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel2n    n2    gb2   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel3n    n3    gb3   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel4n    n4    gb4   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel5n    n5    gb5   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel6n    n6    gb6   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p
Nsel7n    n7    gb7   outn  vdd  pmos_slvt nfin=256 l=20n   $ as Nsel0p

* select gates, NANDs that pull gb low when gsel is high and cal_short low
Ngp0a     gb0   gsel0 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp0b     gb0   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn0a     gb0   gsel0 gm0   vss  nmos_lvt nfin=2 l=20n
Ngn0b     gm0   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp1a     gb1   gsel1 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp1b     gb1   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn1a     gb1   gsel1 gm1   vss  nmos_lvt nfin=2 l=20n
Ngn1b     gm1   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp2a     gb2   gsel2 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp2b     gb2   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn2a     gb2   gsel2 gm2   vss  nmos_lvt nfin=2 l=20n
Ngn2b     gm2   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp3a     gb3   gsel3 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp3b     gb3   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn3a     gb3   gsel3 gm3   vss  nmos_lvt nfin=2 l=20n
Ngn3b     gm3   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp4a     gb4   gsel4 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp4b     gb4   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn4a     gb4   gsel4 gm4   vss  nmos_lvt nfin=2 l=20n
Ngn4b     gm4   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp5a     gb5   gsel5 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp5b     gb5   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn5a     gb5   gsel5 gm5   vss  nmos_lvt nfin=2 l=20n
Ngn5b     gm5   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp6a     gb6   gsel6 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp6b     gb6   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn6a     gb6   gsel6 gm6   vss  nmos_lvt nfin=2 l=20n
Ngn6b     gm6   calb  vss   vss  nmos_lvt nfin=2 l=20n
Ngp7a     gb7   gsel7 vdd   vdd  pmos_lvt nfin=2 l=20n
Ngp7b     gb7   calb  vdd   vdd  pmos_lvt nfin=2 l=20n
Ngn7a     gb7   gsel7 gm7   vss  nmos_lvt nfin=2 l=20n
Ngn7b     gm7   calb  vss   vss  nmos_lvt nfin=2 l=20n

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
Nip       calb  cal_short  vdd   vdd  pmos_lvt nfin=4 l=20n      $ static level, drives 64 fins of gate
Nin       calb  cal_short  vss   vss  nmos_lvt nfin=2 l=20n      $ static level, half the pmos

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------
Cw_calb   calb  vss  {cwire*wirefactor}
Cw_p0     p0    vss  {cwire*wirefactor}
Cw_p1     p1    vss  {cwire*wirefactor}
Cw_p2     p2    vss  {cwire*wirefactor}
Cw_p3     p3    vss  {cwire*wirefactor}
Cw_p4     p4    vss  {cwire*wirefactor}
Cw_p5     p5    vss  {cwire*wirefactor}
Cw_p6     p6    vss  {cwire*wirefactor}
Cw_p7     p7    vss  {cwire*wirefactor}
Cw_n0     n0    vss  {cwire*wirefactor}
Cw_n1     n1    vss  {cwire*wirefactor}
Cw_n2     n2    vss  {cwire*wirefactor}
Cw_n3     n3    vss  {cwire*wirefactor}
Cw_n4     n4    vss  {cwire*wirefactor}
Cw_n5     n5    vss  {cwire*wirefactor}
Cw_n6     n6    vss  {cwire*wirefactor}
Cw_n7     n7    vss  {cwire*wirefactor}
Cw_gb0    gb0   vss  {cwire*wirefactor}
Cw_gb1    gb1   vss  {cwire*wirefactor}
Cw_gb2    gb2   vss  {cwire*wirefactor}
Cw_gb3    gb3   vss  {cwire*wirefactor}
Cw_gb4    gb4   vss  {cwire*wirefactor}
Cw_gb5    gb5   vss  {cwire*wirefactor}
Cw_gb6    gb6   vss  {cwire*wirefactor}
Cw_gb7    gb7   vss  {cwire*wirefactor}

.ends rx_term
