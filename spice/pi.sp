* ============================================================================
* pi.sp   quadrant-select, 16-cell thermometer phase interpolator
* ============================================================================
* The enables and quadrant selects come straight from the logic's flip-flops,
* so the cell holds no state. A code step moves exactly one enable, and a
* quadrant select only moves while no mixer cell takes its input.

.subckt pi ck0 ck90 ck180 ck270 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ en11 en12 en13 en14 en15 qi qq out vdd vss

* ----------------------------------------------------------------------------
* Mixer cell: two tristate inverters onto mix, cq while en is high
* ----------------------------------------------------------------------------
.subckt mixer_cell ci cq en enb mix vdd vss
Nip1 iu  ci  vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: a sixteenth of the current, slvt for the least spread over corners
Nip2 mix en  iu  vdd pmos_slvt nfin=2 l=20n   $ 2 fins: lifts the pull-up so mix centres near the buffer's threshold
Nin2 mix enb id  vss nmos_slvt nfin=1 l=20n   $ 1 fin: same current as the input device
Nin1 id  ci  vss vss nmos_slvt nfin=1 l=20n   $ 1 fin: a sixteenth of the current, slvt for the least spread over corners
Nqp1 qu  cq  vdd vdd pmos_slvt nfin=1 l=20n   $ 1 fin: as the ci side, equal weights
Nqp2 mix enb qu  vdd pmos_slvt nfin=2 l=20n   $ 2 fins: as nip2
Nqn2 mix en  qd  vss nmos_slvt nfin=1 l=20n   $ 1 fin: as the ci side
Nqn1 qd  cq  vss vss nmos_slvt nfin=1 l=20n   $ 1 fin: as the ci side

Cw_iu iu vss {cwire*wirefactor}
Cw_id id vss {cwire*wirefactor}
Cw_qu qu vss {cwire*wirefactor}
Cw_qd qd vss {cwire*wirefactor}
.ends mixer_cell

* ----------------------------------------------------------------------------
* Select inverters
* ----------------------------------------------------------------------------
Nqip qib qi vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two transmission-gate gates and nqdp, static between steps
Nqin qib qi vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as nqip
Nqqp qqb qq vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two transmission-gate gates and nqcp, static between steps
Nqqn qqb qq vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as nqqp
Nqdp qid qib vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: as nqip, so both gates of a pass gate see one driver
Nqdn qid qib vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as nqip
Nqcp qqd qqb vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: as nqqp
Nqcn qqd qqb vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as nqqp

* ----------------------------------------------------------------------------
* Quadrant select, ci from ck0 or ck180, cq from ck90 or ck270
* ----------------------------------------------------------------------------
Ntg0n   ci qib ck0   vss nmos_lvt nfin=2 l=20n   $ 2 fins: about 4 ps of RC into 16 mixer gates
Ntg0p   ci qid ck0   vdd pmos_lvt nfin=2 l=20n   $ 2 fins: as the nmos, keeps the mixer edge symmetric
Ntg180n ci qid ck180 vss nmos_lvt nfin=2 l=20n   $ 2 fins: about 4 ps of RC into 16 mixer gates
Ntg180p ci qib ck180 vdd pmos_lvt nfin=2 l=20n   $ 2 fins: as the nmos
Ntg90n  cq qqb ck90  vss nmos_lvt nfin=2 l=20n   $ 2 fins: about 4 ps of RC into 16 mixer gates
Ntg90p  cq qqd ck90  vdd pmos_lvt nfin=2 l=20n   $ 2 fins: as the nmos
Ntg270n cq qqd ck270 vss nmos_lvt nfin=2 l=20n   $ 2 fins: about 4 ps of RC into 16 mixer gates
Ntg270p cq qqb ck270 vdd pmos_lvt nfin=2 l=20n   $ 2 fins: as the nmos

* ----------------------------------------------------------------------------
* Enable inverters
* ----------------------------------------------------------------------------
Nei0p  enb0  en0  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei0n  enb0  en0  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei1p  enb1  en1  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei1n  enb1  en1  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei2p  enb2  en2  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei2n  enb2  en2  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei3p  enb3  en3  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei3n  enb3  en3  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei4p  enb4  en4  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei4n  enb4  en4  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei5p  enb5  en5  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei5n  enb5  en5  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei6p  enb6  en6  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei6n  enb6  en6  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei7p  enb7  en7  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei7n  enb7  en7  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei8p  enb8  en8  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei8n  enb8  en8  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei9p  enb9  en9  vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei9n  enb9  en9  vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei10p enb10 en10 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei10n enb10 en10 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei11p enb11 en11 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei11n enb11 en11 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei12p enb12 en12 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei12n enb12 en12 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei13p enb13 en13 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei13n enb13 en13 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei14p enb14 en14 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei14n enb14 en14 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos
Nei15p enb15 en15 vdd vdd pmos_lvt nfin=1 l=20n   $ 1 fin: two enable gates of one cell
Nei15n enb15 en15 vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: as the pmos

* ----------------------------------------------------------------------------
* Mixer, sixteen equal cells on one node
* ----------------------------------------------------------------------------
Xcell0  ci cq en0  enb0  mix vdd vss mixer_cell
Xcell1  ci cq en1  enb1  mix vdd vss mixer_cell
Xcell2  ci cq en2  enb2  mix vdd vss mixer_cell
Xcell3  ci cq en3  enb3  mix vdd vss mixer_cell
Xcell4  ci cq en4  enb4  mix vdd vss mixer_cell
Xcell5  ci cq en5  enb5  mix vdd vss mixer_cell
Xcell6  ci cq en6  enb6  mix vdd vss mixer_cell
Xcell7  ci cq en7  enb7  mix vdd vss mixer_cell
Xcell8  ci cq en8  enb8  mix vdd vss mixer_cell
Xcell9  ci cq en9  enb9  mix vdd vss mixer_cell
Xcell10 ci cq en10 enb10 mix vdd vss mixer_cell
Xcell11 ci cq en11 enb11 mix vdd vss mixer_cell
Xcell12 ci cq en12 enb12 mix vdd vss mixer_cell
Xcell13 ci cq en13 enb13 mix vdd vss mixer_cell
Xcell14 ci cq en14 enb14 mix vdd vss mixer_cell
Xcell15 ci cq en15 enb15 mix vdd vss mixer_cell

Cmix  mix vss {96f*cscale}   $ 96 fF: holds the ff swing near the cells' saturation, 80 fF gave 2.3 ps of INL there
Rmixt vdd mix {5k*rscale}    $ 2.5 k to vdd/2: drains the charge that a code step leaves on mix
Rmixb mix vss {5k*rscale}    $ as rmixt, 70 uA at tt

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
Nob1p o1  mix vdd vdd pmos_lvt nfin=8 l=20n    $ 8 fins: its noise on the slow mixing node set most of the clock jitter at 2
Nob1n o1  mix vss vss nmos_lvt nfin=8 l=20n    $ 8 fins: as nob1p
Nob2p o2  o1  vdd vdd pmos_lvt nfin=16 l=20n   $ 16 fins: fanout 2 from ob1, about 1 into ob3
Nob2n o2  o1  vss vss nmos_lvt nfin=16 l=20n   $ 16 fins: as nob2p
Nob3p out o2  vdd vdd pmos_lvt nfin=15 l=20n   $ 15 fins: about 15 fF of slicer clocks, select latch and wire
Nob3n out o2  vss vss nmos_lvt nfin=15 l=20n   $ 15 fins: as nob3p

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_qib   qib   vss {cwire*wirefactor}
Cw_qqb   qqb   vss {cwire*wirefactor}
Cw_qid   qid   vss {cwire*wirefactor}
Cw_qqd   qqd   vss {cwire*wirefactor}
Cw_ci    ci    vss {cwire*wirefactor}
Cw_cq    cq    vss {cwire*wirefactor}
Cw_enb0  enb0  vss {cwire*wirefactor}
Cw_enb1  enb1  vss {cwire*wirefactor}
Cw_enb2  enb2  vss {cwire*wirefactor}
Cw_enb3  enb3  vss {cwire*wirefactor}
Cw_enb4  enb4  vss {cwire*wirefactor}
Cw_enb5  enb5  vss {cwire*wirefactor}
Cw_enb6  enb6  vss {cwire*wirefactor}
Cw_enb7  enb7  vss {cwire*wirefactor}
Cw_enb8  enb8  vss {cwire*wirefactor}
Cw_enb9  enb9  vss {cwire*wirefactor}
Cw_enb10 enb10 vss {cwire*wirefactor}
Cw_enb11 enb11 vss {cwire*wirefactor}
Cw_enb12 enb12 vss {cwire*wirefactor}
Cw_enb13 enb13 vss {cwire*wirefactor}
Cw_enb14 enb14 vss {cwire*wirefactor}
Cw_enb15 enb15 vss {cwire*wirefactor}
Cw_mix   mix   vss {cwire*wirefactor}
Cw_o1    o1    vss {cwire*wirefactor}
Cw_o2    o2    vss {cwire*wirefactor}

.ends pi
