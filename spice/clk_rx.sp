* ============================================================================
* clk_rx.sp   bench clock phase receiver and mixer-edge driver
* ============================================================================
* The output edge is kept slow on purpose, so that two inputs 50 ps apart
* overlap inside each mixer. In the lane each receiver drives the mixer
* gates of exactly two interpolators, whatever the codes.

.subckt clk_rx in out vdd vss

* input stage
Np1 mid in  vdd vdd pmos_lvt nfin=3 l=20n   $ 3 fins: fanout below 1, so the driver sees a sharp edge
Nn1 mid in  vss vss nmos_lvt nfin=3 l=20n   $ 3 fins: as np1, and a light load on the 50 ohm source

* edge-shaping driver
Np2 out mid vdd vdd pmos_lvt nfin=2 l=20n   $ 2 fins: fanout about 20 into two mixers sets the slow edge
Nn2 out mid vss vss nmos_lvt nfin=2 l=20n   $ 2 fins: as np2

* wire loads
Cw_mid mid vss {cwire*wirefactor}

.ends clk_rx
