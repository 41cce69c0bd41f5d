* ============================================================================
* clk_rx.sp   bench clock phase receiver and mixer-edge driver
* ============================================================================
* The output edge is kept fast at every corner, because the mixing node
* integrates the cells' currents and a slow edge rounds it towards a sine.
* In the lane each receiver drives the mixer gates of exactly two
* interpolators, whatever the codes.

.subckt clk_rx in out vdd vss

* input stage
Np1 mid in  vdd vdd pmos_lvt nfin=3 l=20n   $ 3 fins: fanout 4 into the driver
Nn1 mid in  vss vss nmos_lvt nfin=3 l=20n   $ 3 fins: as np1, and a light load on the 50 ohm source

* mixer-edge driver
Np2 out mid vdd vdd pmos_lvt nfin=6 l=20n   $ 6 fins: mixer gates rise in 25 ps at ff, 46 ps at ss (10 to 90 %)
Nn2 out mid vss vss nmos_lvt nfin=6 l=20n   $ 6 fins: as np2

* wire loads
Cw_mid mid vss {cwire*wirefactor}

.ends clk_rx
