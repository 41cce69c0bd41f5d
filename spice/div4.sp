* ============================================================================
* div4.sp   divide-by-four Johnson counter for clk_word
* ============================================================================
* Both flip-flops are clocked on the falling edge of clk, so clk_word moves
* half a 5 GHz period away from the demux shift edges. A two-stage Johnson
* counter has no state outside its cycle, so it starts in any state.

.subckt div4 clk clk_word vdd vss

* falling-edge clock
Npc ckn clk vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: 12 fins of clocked gates, FO3, 9 ps at ss
Nnc ckn clk vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: as npc

* first stage, d = not q2
Na1 an1 q2b vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Na2 ax  ckn an1 vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Na3 ax  q2b vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Na4 ay  ckn vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Na5 ay  ax  an2 vss nmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Na6 an2 ckn vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Na7 aqb ay  vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Na8 aqb ckn an3 vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Na9 an3 ay  vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Na10 q1 aqb vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: one flip-flop input
Na11 q1 aqb vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as na10

* second stage, d = q1
Nb1 bn1 q1  vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Nb2 bx  ckn bn1 vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Nb3 bx  q1  vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Nb4 by  ckn vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Nb5 by  bx  bn2 vss nmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Nb6 bn2 ckn vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Nb7 bqb by  vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: as in the dff cell
Nb8 bqb ckn bn3 vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Nb9 bn3 by  vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as in the dff cell
Nb10 q2 bqb vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: one inverter input
Nb11 q2 bqb vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as nb10

* feedback inverter and output buffer
Npf q2b q2  vdd vdd pmos_lvt nfin=2 l=20n    $ 2 fins: feedback and the 4-fin buffer
Nnf q2b q2  vss vss nmos_lvt nfin=2 l=20n    $ 2 fins: as npf
Npo clk_word q2b vdd vdd pmos_lvt nfin=4 l=20n   $ 4 fins: demux clock inverter, logic clock pin and wire
Nno clk_word q2b vss vss nmos_lvt nfin=4 l=20n   $ 4 fins: as npo

* wire loads
Cw_ckn ckn vss {cwire*wirefactor}
Cw_an1 an1 vss {cwire*wirefactor}
Cw_ax  ax  vss {cwire*wirefactor}
Cw_ay  ay  vss {cwire*wirefactor}
Cw_an2 an2 vss {cwire*wirefactor}
Cw_an3 an3 vss {cwire*wirefactor}
Cw_aqb aqb vss {cwire*wirefactor}
Cw_q1  q1  vss {cwire*wirefactor}
Cw_bn1 bn1 vss {cwire*wirefactor}
Cw_bx  bx  vss {cwire*wirefactor}
Cw_by  by  vss {cwire*wirefactor}
Cw_bn2 bn2 vss {cwire*wirefactor}
Cw_bn3 bn3 vss {cwire*wirefactor}
Cw_bqb bqb vss {cwire*wirefactor}
Cw_q2  q2  vss {cwire*wirefactor}
Cw_q2b q2b vss {cwire*wirefactor}

.ends div4
