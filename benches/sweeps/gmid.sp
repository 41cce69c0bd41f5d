gm/ID sweep of the slvt, lvt and rvt devices, tt 25 C
* ============================================================================
* gmid.sp   gm/ID, current density, gain and ft against vgs
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd = 0.70

* ----------------------------------------------------------------------------
* One fin each, vds = vdd/2
* ----------------------------------------------------------------------------
* pmos devices sit with their source at ground, so their gate and drain
* voltages are negative and the sweep runs from 0 to -vdd.
vdn   dn   0  {vdd/2}
vgn   gn   0  0
vdp   dp   0  {-vdd/2}
vgp   gp   0  0

N1 dn gn 0 0 nmos_lvt nfin=1 l=20n
N2 dn gn 0 0 nmos_rvt nfin=1 l=20n
N5 dn gn 0 0 nmos_slvt nfin=1 l=20n
N3 dp gp 0 0 pmos_lvt nfin=1 l=20n
N4 dp gp 0 0 pmos_rvt nfin=1 l=20n
N6 dp gp 0 0 pmos_slvt nfin=1 l=20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pi = 3.14159265

* ----------------------------------------------------------------------------
* nmos
* ----------------------------------------------------------------------------
save gn @N1[gm] @N1[ids] @N1[gds] @N1[cgg] @N1[vth] @N2[gm] @N2[ids] @N2[gds] @N2[cgg] @N2[vth] @N5[gm] @N5[ids] @N5[gds] @N5[cgg] @N5[vth]
dc vgn 0 0.7 0.01
let vgs = v(gn)

let gm    = abs(@N1[gm])
let id    = abs(@N1[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N1[gds])
let ft    = gm/(2*pi*abs(@N1[cgg]))/1e9
let vov   = vgs - abs(@N1[vth])
wrdata gmid_N1.dat vov gmid idfin gain ft

let gm    = abs(@N2[gm])
let id    = abs(@N2[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N2[gds])
let ft    = gm/(2*pi*abs(@N2[cgg]))/1e9
let vov   = vgs - abs(@N2[vth])
wrdata gmid_N2.dat vov gmid idfin gain ft

let gm    = abs(@N5[gm])
let id    = abs(@N5[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N5[gds])
let ft    = gm/(2*pi*abs(@N5[cgg]))/1e9
let vov   = vgs - abs(@N5[vth])
wrdata gmid_N5.dat vov gmid idfin gain ft

* ----------------------------------------------------------------------------
* pmos
* ----------------------------------------------------------------------------
save gp @N3[gm] @N3[ids] @N3[gds] @N3[cgg] @N3[vth] @N4[gm] @N4[ids] @N4[gds] @N4[cgg] @N4[vth] @N6[gm] @N6[ids] @N6[gds] @N6[cgg] @N6[vth]
dc vgp 0 -0.7 -0.01
let vgs = -v(gp)

let gm    = abs(@N3[gm])
let id    = abs(@N3[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N3[gds])
let ft    = gm/(2*pi*abs(@N3[cgg]))/1e9
let vov   = vgs - abs(@N3[vth])
wrdata gmid_N3.dat vov gmid idfin gain ft

let gm    = abs(@N4[gm])
let id    = abs(@N4[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N4[gds])
let ft    = gm/(2*pi*abs(@N4[cgg]))/1e9
let vov   = vgs - abs(@N4[vth])
wrdata gmid_N4.dat vov gmid idfin gain ft

let gm    = abs(@N6[gm])
let id    = abs(@N6[ids])
let gmid  = gm/id
let idfin = id*1e6
let gain  = gm/abs(@N6[gds])
let ft    = gm/(2*pi*abs(@N6[cgg]))/1e9
let vov   = vgs - abs(@N6[vth])
wrdata gmid_N6.dat vov gmid idfin gain ft
quit
.endc
.end
