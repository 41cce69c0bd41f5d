* ============================================================================
* dff.sp   true single-phase rising-edge flip-flop
* ============================================================================
* Sizes come from the lvt delay table at ss, where a 2-fin inverter drives a
* fanout of 4 in 13 ps. The nodes x, y and qb are dynamic and hold for about
* half a 5 GHz period, so the clock must run.

.subckt dff d clk q vdd vss

* input stage, x = not d while clk is low
Np1 n1 d   vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: series pair must match the single nmos
Np2 x  clk n1  vdd pmos_lvt nfin=2 l=20n    $ 2 fins: series pair must match the single nmos
Nn3 x  d   vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: x only loads two gates

* precharged stage, y = not x while clk is high
Np4 y  clk vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: precharge has the whole low half
Nn5 y  x   n2  vss nmos_lvt nfin=2 l=20n    $ 2 fins: y must fall before qb dips far
Nn6 n2 clk vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: same stack as nn5

* output stage, qb = not y while clk is high
Np7 qb y   vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: restores qb after the evaluate dip
Nn8 qb clk n3  vss nmos_lvt nfin=1 l=20n    $ 1 fin: weak so qb dips little while y falls
Nn9 n3 y   vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: stack partner of nn8

* output inverter
Np10 q qb  vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: fanout 4 of one-fin gates, 13 ps at ss
Nn11 q qb  vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: as np10

* wire loads
Cw_n1 n1 vss {cwire*wirefactor}
Cw_x  x  vss {cwire*wirefactor}
Cw_y  y  vss {cwire*wirefactor}
Cw_n2 n2 vss {cwire*wirefactor}
Cw_n3 n3 vss {cwire*wirefactor}
Cw_qb qb vss {cwire*wirefactor}

.ends dff
