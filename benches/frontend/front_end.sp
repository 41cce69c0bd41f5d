* ============================================================================
* front_end.sp   termination, bias and CTLE pair with slicer load
* ============================================================================

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* CTLE 2 runs twice the current of CTLE 1, so its loads can be 325 ohm,
* which keeps the slicers' kickback small. Its pair has only 84 fins, which
* cuts the gain after the noise of CTLE 1 and holds the eye near 85 mV for
* the threshold reach (design failures, note 1.8).
Xbias   ibias vbn vcm vdd 0                      bias_gen
Xterm   inp inn tp tn vcm cal gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 vdd 0 rx_term
Xctle1  tp tn c1p c1n vbn vdd 0                  ctle_stage nin=72 ntail=70 rl=280 rs=600 cs=120f
Xctle2  c1p c1n slp sln vbn vdd 0                ctle_stage nin=84 ntail=140 rl=325 rs=300 cs=140f

* ----------------------------------------------------------------------------
* Gain code
* ----------------------------------------------------------------------------
* One-hot tap selects of rx_term. A deck, or the script that copies it,
* sets gain_code; code 3 is the middle of the eight taps.
.param gain_code=3
Vgsel0  gsel0 0 {gain_code == 0 ? vdd : 0}
Vgsel1  gsel1 0 {gain_code == 1 ? vdd : 0}
Vgsel2  gsel2 0 {gain_code == 2 ? vdd : 0}
Vgsel3  gsel3 0 {gain_code == 3 ? vdd : 0}
Vgsel4  gsel4 0 {gain_code == 4 ? vdd : 0}
Vgsel5  gsel5 0 {gain_code == 5 ? vdd : 0}
Vgsel6  gsel6 0 {gain_code == 6 ? vdd : 0}
Vgsel7  gsel7 0 {gain_code == 7 ? vdd : 0}

* ----------------------------------------------------------------------------
* Slicer load
* ----------------------------------------------------------------------------
* Eight slicer inputs per side, each an nmos_lvt gate of 24 fins (1.5 times
* the input pair) whose source sits near the StrongARM tail node. Their
* drains have their own source so that the front end's supply current
* excludes them.
vslsrc  slsrc 0 0.25
vsldrn  sldrn 0 {vdd}
Nlp0 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp1 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp2 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp3 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp4 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp5 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp6 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nlp7 sldrn slp slsrc 0 nmos_lvt nfin=24 l=20n
Nln0 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln1 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln2 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln3 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln4 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln5 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln6 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n
Nln7 sldrn sln slsrc 0 nmos_lvt nfin=24 l=20n

* ----------------------------------------------------------------------------
* Wires
* ----------------------------------------------------------------------------
* The slicer nets carry one wire for the lane net and one per slicer branch.
Cw_inp  inp  0 {cwire*wirefactor}
Cw_inn  inn  0 {cwire*wirefactor}
Cw_tp   tp   0 {cwire*wirefactor}
Cw_tn   tn   0 {cwire*wirefactor}
Cw_c1p  c1p  0 {cwire*wirefactor}
Cw_c1n  c1n  0 {cwire*wirefactor}
Cw_slp  slp  0 {9*cwire*wirefactor}
Cw_sln  sln  0 {9*cwire*wirefactor}
Cw_vbn  vbn  0 {cwire*wirefactor}
Cw_vcm  vcm  0 {cwire*wirefactor}
