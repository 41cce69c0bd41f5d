* ============================================================================
* offset_dac.sp   6-bit differential R-2R threshold DAC
* ============================================================================

.subckt offset_dac b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss

* ----------------------------------------------------------------------------
* Bit drivers
* ----------------------------------------------------------------------------

Nxp0     xb0   b0    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn0     xb0   b0    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp0
Nbpp0    bp0   xb0   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn0    bp0   xb0   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp0

Nxp1     xb1   b1    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn1     xb1   b1    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp1
Nbpp1    bp1   xb1   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn1    bp1   xb1   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp1

Nxp2     xb2   b2    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn2     xb2   b2    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp2
Nbpp2    bp2   xb2   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn2    bp2   xb2   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp2

Nxp3     xb3   b3    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn3     xb3   b3    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp3
Nbpp3    bp3   xb3   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn3    bp3   xb3   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp3

Nxp4     xb4   b4    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn4     xb4   b4    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp4
Nbpp4    bp4   xb4   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn4    bp4   xb4   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp4

Nxp5     xb5   b5    vdd   vdd   pmos_lvt  nfin=2  l=20n              $ on resistance about 1 % of the 148k leg
Nxn5     xb5   b5    vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nxp5
Nbpp5    bp5   xb5   vdd   vdd   pmos_lvt  nfin=2  l=20n              $ second stage for the true side
Nbpn5    bp5   xb5   vss   vss   nmos_lvt  nfin=2  l=20n              $ matches Nbpp5

* ----------------------------------------------------------------------------
* True ladder, code/64 of vdd at its top node
* ----------------------------------------------------------------------------

Rpt      pl0   vss   {148k*rscale}                                $ 2R termination, 148k keeps the static current to microamps
Rpb0     pl0   bp0   {148k*rscale}                                $ 2R leg of bit 0
Rps0     pl0   pl1   {74k*rscale}                                 $ R of the R-2R ladder
Rpb1     pl1   bp1   {148k*rscale}                                $ 2R leg of bit 1
Rps1     pl1   pl2   {74k*rscale}                                 $ R of the R-2R ladder
Rpb2     pl2   bp2   {148k*rscale}                                $ 2R leg of bit 2
Rps2     pl2   pl3   {74k*rscale}                                 $ R of the R-2R ladder
Rpb3     pl3   bp3   {148k*rscale}                                $ 2R leg of bit 3
Rps3     pl3   pl4   {74k*rscale}                                 $ R of the R-2R ladder
Rpb4     pl4   bp4   {148k*rscale}                                $ 2R leg of bit 4
Rps4     pl4   trimp {74k*rscale}                                 $ R of the R-2R ladder
Rpb5     trimp bp5   {148k*rscale}                                $ 2R leg of bit 5

* ----------------------------------------------------------------------------
* Complement ladder, (64 - code)/64 of vdd
* ----------------------------------------------------------------------------

Rnt      nl0   vdd   {148k*rscale}                                $ 2R termination to vdd, the extra unit that centres code 32
Rnb0     nl0   xb0   {148k*rscale}                                $ 2R leg of bit 0
Rns0     nl0   nl1   {74k*rscale}                                 $ R of the R-2R ladder
Rnb1     nl1   xb1   {148k*rscale}                                $ 2R leg of bit 1
Rns1     nl1   nl2   {74k*rscale}                                 $ R of the R-2R ladder
Rnb2     nl2   xb2   {148k*rscale}                                $ 2R leg of bit 2
Rns2     nl2   nl3   {74k*rscale}                                 $ R of the R-2R ladder
Rnb3     nl3   xb3   {148k*rscale}                                $ 2R leg of bit 3
Rns3     nl3   nl4   {74k*rscale}                                 $ R of the R-2R ladder
Rnb4     nl4   xb4   {148k*rscale}                                $ 2R leg of bit 4
Rns4     nl4   trimn {74k*rscale}                                 $ R of the R-2R ladder
Rnb5     trimn xb5   {148k*rscale}                                $ 2R leg of bit 5

* ----------------------------------------------------------------------------
* Trim common mode and attenuation
* ----------------------------------------------------------------------------

* Each trim node sinks a copy of the CTLE tail current per fin through the
* pull-up, a replica of the CTLE 2 load, so its common mode follows the
* slicer input across process, temperature and resistor corners. The ladder
* (74k Thevenin) against the pull-up cuts a code to 0.29 of vdd/32. The
* ladder is lower than the 80k of a 160k leg so that the step is reached
* without raising the trim common mode, where the trim pair would take the
* input pair's current and the slicer's gain.
Rpu      trimp vdd   {30.8k*rscale}                               $ with the sink, trim cm about 10 mV under the slicer input
Rnu      trimn vdd   {30.8k*rscale}                               $ matches Rpu
Nspu     trimp vbn   spm   vss   nmos_lvt  nfin=2  l=20n          $ two stacked 2-fin devices carry a tail fin's current, 4.1 uA
Nspl     spm   vbn   vss   vss   nmos_lvt  nfin=2  l=20n          $ lower half of the stack
Nsnu     trimn vbn   snm   vss   nmos_lvt  nfin=2  l=20n          $ matches Nspu
Nsnl     snm   vbn   vss   vss   nmos_lvt  nfin=2  l=20n          $ matches Nspl
Cpf      trimp vss   {50f*cscale}                                 $ holds the trim gate against kickback, 1.1 ns with 22k
Cnf      trimn vss   {50f*cscale}                                 $ matches Cpf

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_xb0   xb0   vss {cwire*wirefactor}
Cw_bp0   bp0   vss {cwire*wirefactor}
Cw_xb1   xb1   vss {cwire*wirefactor}
Cw_bp1   bp1   vss {cwire*wirefactor}
Cw_xb2   xb2   vss {cwire*wirefactor}
Cw_bp2   bp2   vss {cwire*wirefactor}
Cw_xb3   xb3   vss {cwire*wirefactor}
Cw_bp3   bp3   vss {cwire*wirefactor}
Cw_xb4   xb4   vss {cwire*wirefactor}
Cw_bp4   bp4   vss {cwire*wirefactor}
Cw_xb5   xb5   vss {cwire*wirefactor}
Cw_bp5   bp5   vss {cwire*wirefactor}
Cw_pl0   pl0   vss {cwire*wirefactor}
Cw_nl0   nl0   vss {cwire*wirefactor}
Cw_pl1   pl1   vss {cwire*wirefactor}
Cw_nl1   nl1   vss {cwire*wirefactor}
Cw_pl2   pl2   vss {cwire*wirefactor}
Cw_nl2   nl2   vss {cwire*wirefactor}
Cw_pl3   pl3   vss {cwire*wirefactor}
Cw_nl3   nl3   vss {cwire*wirefactor}
Cw_pl4   pl4   vss {cwire*wirefactor}
Cw_nl4   nl4   vss {cwire*wirefactor}
Cw_spm   spm   vss {cwire*wirefactor}
Cw_snm   snm   vss {cwire*wirefactor}

.ends offset_dac
