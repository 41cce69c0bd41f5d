* ============================================================================
* dfe_select.sp   DFE 2:1 select with force inputs and latch
* ============================================================================

.subckt dfe_select up dn sel force_up force_dn clk d vdd vss

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------

* Only sel toggles in normal operation, and it settles before the slicers of
* this phase resolve, so the decode stays off the critical path.
Npfd     fdb   force_dn vdd  vdd   pmos_lvt  nfin=1  l=20n              $ static input, minimum size
Nfd      fdb   force_dn vss  vss   nmos_lvt  nfin=1  l=20n              $ static input, minimum size

Npsa     sa    sel   vdd   vdd   pmos_lvt  nfin=2  l=20n                $ aoi21 pull-up, parallel pair
Npsb     sa    fdb   vdd   vdd   pmos_lvt  nfin=2  l=20n                $ aoi21 pull-up, parallel pair
Npsc     selb  force_up sa vdd   pmos_lvt  nfin=2  l=20n                $ aoi21 pull-up, series with the pair
Nsa      selb  sel   sb    vss   nmos_lvt  nfin=2  l=20n                $ aoi21 pull-down, two in series
Nsb      sb    fdb   vss   vss   nmos_lvt  nfin=2  l=20n                $ aoi21 pull-down, two in series
Nsc      selb  force_up vss vss  nmos_lvt  nfin=1  l=20n                $ static input, minimum size

Npsi     seli  selb  vdd   vdd   pmos_lvt  nfin=2  l=20n                $ drives two mux gates
Nsi      seli  selb  vss   vss   nmos_lvt  nfin=1  l=20n                $ drives two mux gates

* ----------------------------------------------------------------------------
* Mux, inverting aoi22
* ----------------------------------------------------------------------------

Npma     ma    up    vdd   vdd   pmos_lvt  nfin=5  l=20n                $ two in series, sized for the data edge at ss
Npmb     ma    seli  vdd   vdd   pmos_lvt  nfin=5  l=20n                $ two in series, sized for the data edge at ss
Npmc     mb    dn    ma    vdd   pmos_lvt  nfin=5  l=20n                $ two in series, sized for the data edge at ss
Npmd     mb    selb  ma    vdd   pmos_lvt  nfin=5  l=20n                $ two in series, sized for the data edge at ss
Nma      mb    up    mua   vss   nmos_lvt  nfin=4  l=20n                $ up branch, two in series
Nmb      mua   seli  vss   vss   nmos_lvt  nfin=4  l=20n                $ up branch, two in series
Nmc      mb    dn    mda   vss   nmos_lvt  nfin=4  l=20n                $ dn branch, two in series
Nmd      mda   selb  vss   vss   nmos_lvt  nfin=4  l=20n                $ dn branch, two in series

* ----------------------------------------------------------------------------
* Latch, transparent while clk is high
* ----------------------------------------------------------------------------

Npci     clkb  clk   vdd   vdd   pmos_lvt  nfin=2  l=20n                $ local clock inverter, drives three gates
Nci      clkb  clk   vss   vss   nmos_lvt  nfin=1  l=20n                $ local clock inverter, drives three gates

Ntn      lx    clk   mb    vss   nmos_lvt  nfin=3  l=20n                $ pass gate, nmos half
Nptp     lx    clkb  mb    vdd   pmos_lvt  nfin=4  l=20n                $ pass gate, pmos half

Npo      d     lx    vdd   vdd   pmos_lvt  nfin=5  l=20n                $ output drives the next select and the demux
No       d     lx    vss   vss   nmos_lvt  nfin=5  l=20n                $ output drives the next select and the demux

Npfa     fa    d     vdd   vdd   pmos_lvt  nfin=1  l=20n                $ keeper, minimum size
Npfb     lx    clk   fa    vdd   pmos_lvt  nfin=1  l=20n                $ keeper, off while clk is high
Nfb      lx    clkb  fb    vss   nmos_lvt  nfin=1  l=20n                $ keeper, off while clk is high
Nfa      fb    d     vss   vss   nmos_lvt  nfin=1  l=20n                $ keeper, minimum size

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_fdb   fdb   vss {cwire*wirefactor}
Cw_sa    sa    vss {cwire*wirefactor}
Cw_sb    sb    vss {cwire*wirefactor}
Cw_selb  selb  vss {cwire*wirefactor}
Cw_seli  seli  vss {cwire*wirefactor}
Cw_ma    ma    vss {cwire*wirefactor}
Cw_mb    mb    vss {cwire*wirefactor}
Cw_mua   mua   vss {cwire*wirefactor}
Cw_mda   mda   vss {cwire*wirefactor}
Cw_clkb  clkb  vss {cwire*wirefactor}
Cw_lx    lx    vss {cwire*wirefactor}
Cw_fa    fa    vss {cwire*wirefactor}
Cw_fb    fb    vss {cwire*wirefactor}

.ends dfe_select
