* delay.sp   inverter delay against nfin and fanout
* ============================================================================
* delay.sp   inverter delay against nfin and fanout
* ============================================================================
* The header (models, corner, vdd, cwire, wirefactor) is header.spice in the
* working folder. Each flavour has its own fanout-of-fo chain: every stage
* drives fo times its own size, so the device under test sees the input edge
* and load of a tapered chain. Fractional m sets the sizes of the stages ahead
* of it and is used in this bench only.

.include header.spice

.param nf = 2
.param fo = 4
.param cw = {cwire*wirefactor}

* ----------------------------------------------------------------------------
* Bench source
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vin  src 0 pulse(0 {vdd} 50p 15p 15p 485p 1000p)

.subckt inv a y vdd vss pm=1 nf=1 flavour=1
Nn y a vss vss nmos_lvt nfin={nf} l=20n m={pm}
Np y a vdd vdd pmos_lvt nfin={nf} l=20n m={pm}
.ends
.subckt invr a y vdd vss pm=1 nf=1
Nn y a vss vss nmos_rvt nfin={nf} l=20n m={pm}
Np y a vdd vdd pmos_rvt nfin={nf} l=20n m={pm}
.ends

* ----------------------------------------------------------------------------
* LVT chain
* ----------------------------------------------------------------------------
Xl0 src la  vdd 0 inv  nf={nf} pm={1/(fo*fo)}
Xl1 la  lb  vdd 0 inv  nf={nf} pm={1/fo}
Xl2 lb  ly  vdd 0 inv  nf={nf} pm=1
Xl3 ly  lz  vdd 0 inv  nf={nf} pm={fo}
Xl4 lz  lw  vdd 0 inv  nf={nf} pm={fo*fo}
Cla la 0 {cw}
Clb lb 0 {cw}
Cly ly 0 {cw}
Clz lz 0 {cw}

* ----------------------------------------------------------------------------
* RVT chain
* ----------------------------------------------------------------------------
Xr0 src ra  vdd 0 invr nf={nf} pm={1/(fo*fo)}
Xr1 ra  rb  vdd 0 invr nf={nf} pm={1/fo}
Xr2 rb  ry  vdd 0 invr nf={nf} pm=1
Xr3 ry  rz  vdd 0 invr nf={nf} pm={fo}
Xr4 rz  rw  vdd 0 invr nf={nf} pm={fo*fo}
Cra ra 0 {cw}
Crb rb 0 {cw}
Cry ry 0 {cw}
Crz rz 0 {cw}

* ----------------------------------------------------------------------------
* Gate charge of ten one-fin inverters per flavour
* ----------------------------------------------------------------------------
Vgl gl 0 pwl(0 0 50p 0 65p {vdd})
Xgl gl glo vdd 0 inv  nf=1 pm=10
Vgr gr 0 pwl(0 0 50p 0 65p {vdd})
Xgr gr gro vdd 0 invr nf=1 pm=10

.control
set noaskquit
let vh = 0.5*@vdd[dc]
let v20 = 0.2*@vdd[dc]
let v80 = 0.8*@vdd[dc]

* cin per fin from the charge drawn on the rising input
tran 0.2p 300p
meas tran ql integ i(vgl) from=40p to=140p
meas tran qr integ i(vgr) from=40p to=140p
let cinl = -ql/@vdd[dc]/10
let cinr = -qr/@vdd[dc]/10
echo "CIN lvt $&cinl"
echo "CIN rvt $&cinr"

foreach nfv 1 2 3 4 6 8
  foreach fov 1 2 4 8
    alterparam nf = $nfv
    alterparam fo = $fov
    reset
    tran 0.2p 1040p
    meas tran lf trig v(lb) val=vh rise=1 targ v(ly) val=vh fall=1
    meas tran lr trig v(lb) val=vh fall=1 targ v(ly) val=vh rise=1
    meas tran lsf trig v(ly) val=v80 fall=1 targ v(ly) val=v20 fall=1
    meas tran lsr trig v(ly) val=v20 rise=1 targ v(ly) val=v80 rise=1
    meas tran rf trig v(rb) val=vh rise=1 targ v(ry) val=vh fall=1
    meas tran rr trig v(rb) val=vh fall=1 targ v(ry) val=vh rise=1
    meas tran rsf trig v(ry) val=v80 fall=1 targ v(ry) val=v20 fall=1
    meas tran rsr trig v(ry) val=v20 rise=1 targ v(ry) val=v80 rise=1
    echo "ROW lvt $nfv $fov $&lf $&lr $&lsf $&lsr"
    echo "ROW rvt $nfv $fov $&rf $&rr $&rsf $&rsr"
    destroy all
  end
end
quit
.endc
.end
