* ============================================================================
* rx_lane.sp   miyori-rx receiver lane, pads to demux
* ============================================================================

.subckt rx_lane inp inn ck0 ck90 ck180 ck270 ibias cal_short force_up force_dn gsel0
+ gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 pi0_en0
+ pi0_en1 pi0_en2 pi0_en3 pi0_en4 pi0_en5 pi0_en6 pi0_en7 pi0_en8 pi0_en9 pi0_en10
+ pi0_en11 pi0_en12 pi0_en13 pi0_en14 pi0_en15 pi0_qi pi0_qq pi1_en0 pi1_en1 pi1_en2
+ pi1_en3 pi1_en4 pi1_en5 pi1_en6 pi1_en7 pi1_en8 pi1_en9 pi1_en10 pi1_en11 pi1_en12
+ pi1_en13 pi1_en14 pi1_en15 pi1_qi pi1_qq pi2_en0 pi2_en1 pi2_en2 pi2_en3 pi2_en4
+ pi2_en5 pi2_en6 pi2_en7 pi2_en8 pi2_en9 pi2_en10 pi2_en11 pi2_en12 pi2_en13 pi2_en14
+ pi2_en15 pi2_qi pi2_qq pi3_en0 pi3_en1 pi3_en2 pi3_en3 pi3_en4 pi3_en5 pi3_en6 pi3_en7
+ pi3_en8 pi3_en9 pi3_en10 pi3_en11 pi3_en12 pi3_en13 pi3_en14 pi3_en15 pi3_qi pi3_qq
+ up0_0 up0_1 up0_2 up0_3 up0_4 up0_5 up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 up2_0 up2_1
+ up2_2 up2_3 up2_4 up2_5 up3_0 up3_1 up3_2 up3_3 up3_4 up3_5 dn0_0 dn0_1 dn0_2 dn0_3
+ dn0_4 dn0_5 dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ dn3_0 dn3_1 dn3_2 dn3_3 dn3_4 dn3_5 data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15 clk_word vdd vdd_clock vdd_dfe
+ vdd_word vss
+ dvtp_up0=0 dvtn_up0=0 dvtp_dn0=0 dvtn_dn0=0 dvtp_up1=0 dvtn_up1=0 dvtp_dn1=0
+ dvtn_dn1=0 dvtp_up2=0 dvtn_up2=0 dvtp_dn2=0 dvtn_dn2=0 dvtp_up3=0 dvtn_up3=0
+ dvtp_dn3=0 dvtn_dn3=0

* The block groups have supplies of their own (vdd front end, vdd_clock
* receivers and interpolators, vdd_dfe phases, vdd_word divider and demux),
* so the lane bench splits the energy by block.

* front end
Xbias   ibias vbn vcm vdd vss                       bias_gen
Xterm   inp inn tp tn vcm cal_short gsel0 gsel1 gsel2 gsel3 gsel4 gsel5 gsel6 gsel7 vdd vss rx_term
Xctle1  tp tn c1p c1n vbn vdd vss    ctle_stage nin=72  ntail=70 rl=280 rs=600 cs=120f
Xctle2  c1p c1n slp sln vbn vdd vss  ctle_stage nin=84 ntail=140 rl=325 rs=300 cs=140f

* clock receivers and interpolators
Xckrx0  ck0    ckr0 vdd_clock vss                 clk_rx
Xckrx1  ck90   ckr1 vdd_clock vss                 clk_rx
Xckrx2  ck180  ckr2 vdd_clock vss                 clk_rx
Xckrx3  ck270  ckr3 vdd_clock vss                 clk_rx
Xpi0    ckr0 ckr1 ckr2 ckr3 pi0_en0 pi0_en1 pi0_en2 pi0_en3 pi0_en4 pi0_en5 pi0_en6 pi0_en7 pi0_en8 pi0_en9
+ pi0_en10 pi0_en11 pi0_en12 pi0_en13 pi0_en14 pi0_en15 pi0_qi pi0_qq ph0 vdd_clock vss pi
Xpi1    ckr0 ckr1 ckr2 ckr3 pi1_en0 pi1_en1 pi1_en2 pi1_en3 pi1_en4 pi1_en5 pi1_en6 pi1_en7 pi1_en8 pi1_en9
+ pi1_en10 pi1_en11 pi1_en12 pi1_en13 pi1_en14 pi1_en15 pi1_qi pi1_qq ph1 vdd_clock vss pi
Xpi2    ckr0 ckr1 ckr2 ckr3 pi2_en0 pi2_en1 pi2_en2 pi2_en3 pi2_en4 pi2_en5 pi2_en6 pi2_en7 pi2_en8 pi2_en9
+ pi2_en10 pi2_en11 pi2_en12 pi2_en13 pi2_en14 pi2_en15 pi2_qi pi2_qq ph2 vdd_clock vss pi
Xpi3    ckr0 ckr1 ckr2 ckr3 pi3_en0 pi3_en1 pi3_en2 pi3_en3 pi3_en4 pi3_en5 pi3_en6 pi3_en7 pi3_en8 pi3_en9
+ pi3_en10 pi3_en11 pi3_en12 pi3_en13 pi3_en14 pi3_en15 pi3_qi pi3_qq ph3 vdd_clock vss pi

* four phases, each select takes the previous phase's decision
Xphase0 slp sln ph0 d3 d0 force_up force_dn
+ up0_0 up0_1 up0_2 up0_3 up0_4 up0_5
+ dn0_0 dn0_1 dn0_2 dn0_3 dn0_4 dn0_5 vbn vdd_dfe vss rx_phase
+ dvtp_up={dvtp_up0} dvtn_up={dvtn_up0} dvtp_dn={dvtp_dn0} dvtn_dn={dvtn_dn0}
Xphase1 slp sln ph1 d0 d1 force_up force_dn
+ up1_0 up1_1 up1_2 up1_3 up1_4 up1_5
+ dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 vbn vdd_dfe vss rx_phase
+ dvtp_up={dvtp_up1} dvtn_up={dvtn_up1} dvtp_dn={dvtp_dn1} dvtn_dn={dvtn_dn1}
Xphase2 slp sln ph2 d1 d2 force_up force_dn
+ up2_0 up2_1 up2_2 up2_3 up2_4 up2_5
+ dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5 vbn vdd_dfe vss rx_phase
+ dvtp_up={dvtp_up2} dvtn_up={dvtn_up2} dvtp_dn={dvtp_dn2} dvtn_dn={dvtn_dn2}
Xphase3 slp sln ph3 d2 d3 force_up force_dn
+ up3_0 up3_1 up3_2 up3_3 up3_4 up3_5
+ dn3_0 dn3_1 dn3_2 dn3_3 dn3_4 dn3_5 vbn vdd_dfe vss rx_phase
+ dvtp_up={dvtp_up3} dvtn_up={dvtn_up3} dvtp_dn={dvtp_dn3} dvtn_dn={dvtn_dn3}

* word clock and demux
Xdiv4   ph0 clk_word vdd_word vss                   div4
Xdemux  ph0 d0 d1 d2 d3 clk_word
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 vdd_word vss demux

* wire load of the lane's own nets
Cw_tp    tp    vss {cwire*wirefactor}
Cw_tn    tn    vss {cwire*wirefactor}
Cw_c1p   c1p   vss {cwire*wirefactor}
Cw_c1n   c1n   vss {cwire*wirefactor}
Cw_slp   slp   vss {cwire*wirefactor}
Cw_sln   sln   vss {cwire*wirefactor}
Cw_vbn   vbn   vss {cwire*wirefactor}
Cw_vcm   vcm   vss {cwire*wirefactor}
Cw_ckr0  ckr0  vss {cwire*wirefactor}
Cw_ckr1  ckr1  vss {cwire*wirefactor}
Cw_ckr2  ckr2  vss {cwire*wirefactor}
Cw_ckr3  ckr3  vss {cwire*wirefactor}
Cw_ph0   ph0   vss {cwire*wirefactor}
Cw_ph1   ph1   vss {cwire*wirefactor}
Cw_ph2   ph2   vss {cwire*wirefactor}
Cw_ph3   ph3   vss {cwire*wirefactor}
Cw_d0    d0    vss {cwire*wirefactor}
Cw_d1    d1    vss {cwire*wirefactor}
Cw_d2    d2    vss {cwire*wirefactor}
Cw_d3    d3    vss {cwire*wirefactor}

.ends rx_lane
