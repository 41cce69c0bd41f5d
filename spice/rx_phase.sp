* ============================================================================
* rx_phase.sp   one sampling phase, two slicers and DFE select
* ============================================================================

.subckt rx_phase inp inn clk dprev d force_up force_dn
+ u0 u1 u2 u3 u4 u5 n0 n1 n2 n3 n4 n5 vbn vdd vss
+ dvtp_up=0 dvtn_up=0 dvtp_dn=0 dvtn_dn=0

* ----------------------------------------------------------------------------
* Upper slicer, threshold +h1
* ----------------------------------------------------------------------------

Xdacup   u0 u1 u2 u3 u4 u5 tup tun vbn vdd vss             offset_dac
Xslup    inp inn tup tun clk qup qbup vdd vss              slicer dvtp={dvtp_up} dvtn={dvtn_up}

* ----------------------------------------------------------------------------
* Lower slicer, threshold -h1
* ----------------------------------------------------------------------------

Xdacdn   n0 n1 n2 n3 n4 n5 tdp tdn vbn vdd vss             offset_dac
Xsldn    inp inn tdp tdn clk qdn qbdn vdd vss              slicer dvtp={dvtp_dn} dvtn={dvtn_dn}

* ----------------------------------------------------------------------------
* Select and latch
* ----------------------------------------------------------------------------

Xsel     qup qdn dprev force_up force_dn clk d vdd vss     dfe_select

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_tup   tup   vss {cwire*wirefactor}
Cw_tun   tun   vss {cwire*wirefactor}
Cw_tdp   tdp   vss {cwire*wirefactor}
Cw_tdn   tdn   vss {cwire*wirefactor}
Cw_qup   qup   vss {cwire*wirefactor}
Cw_qbup  qbup  vss {cwire*wirefactor}
Cw_qdn   qdn   vss {cwire*wirefactor}
Cw_qbdn  qbdn  vss {cwire*wirefactor}

.ends rx_phase
