front-end PRBS-7 run through the channel at full swing
* ============================================================================
* prbs.sp   254 PRBS-7 bits from the bench transmitter to the slicers
* ============================================================================

.include header.spice
.include netlist.spice
.include channel/channel.sp
.include front_end.sp

* ----------------------------------------------------------------------------
* Bench transmitter, 50 ohm and 150 fF a leg
* ----------------------------------------------------------------------------
.include tx.sp
Xtx     txp  txn  tx_source
Xch     txp  txn  inp  inn  channel

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
vsup    vdd  0   {vdd}
iref    vdd  ibias 50u
vcal    cal  0   0

.tran 0.5p 16n
.control
set wr_singlescale
set wr_vecnames
save all @n.xctle2.ninp[vdssat] @n.xctle2.ninn[vdssat]
+ @n.xctle1.ninp[vdssat] @n.xctle1.ninn[vdssat] @n.xctle1.ntailp[vdssat] @n.xctle1.ntailn[vdssat]
+ @n.xctle2.ntailp[vdssat] @n.xctle2.ntailn[vdssat]
run
let out = v(slp)-v(sln)
let mid = v(c1p)-v(c1n)
let tap = v(tp)-v(tn)
let pad = v(inp)-v(inn)
let supply = -i(vsup)
wrdata out.dat out mid tap pad supply
meas tran supply_a avg supply from=0.2n to=16n
meas tran cm_out_v avg v(slp) from=0.2n to=0.9n
meas tran cm_mid_v avg v(c1p) from=0.2n to=0.9n
meas tran vcm_v avg v(vcm) from=0.2n to=0.9n
meas tran vdd_v avg v(vdd) from=0.2n to=0.9n
meas tran out_max_v max out from=1n to=16n
meas tran out_min_v min out from=1n to=16n
meas tran mid_max_v max mid from=1n to=16n
meas tran mid_min_v min mid from=1n to=16n
meas tran tap_max_v max tap from=1n to=16n
meas tran tap_min_v min tap from=1n to=16n

* CTLE 2 pair against its saturation voltage, ninp drains sln and ninn slp
let vds_p = v(sln) - v(xctle2.srcp)
let vds_n = v(slp) - v(xctle2.srcn)
let vdsat_p = @n.xctle2.ninp[vdssat]
let vdsat_n = @n.xctle2.ninn[vdssat]
let vds_low = (vds_p lt vds_n) * vds_p + (vds_p ge vds_n) * vds_n
let triode = (vds_p lt vdsat_p) or (vds_n lt vdsat_n)
meas tran ctle2_vds_min_v min vds_low from=1n to=16n
meas tran ctle2_vdsat_v avg vdsat_p from=0.2n to=0.9n
meas tran ctle2_triode_frac avg triode from=1n to=16n
let ctle2_triode_pct = 100 * ctle2_triode_frac
echo "ctle2_triode_pct = $&ctle2_triode_pct"

* least vds less vdsat of each tail and pair over the run, either half
let pair1_p = 1000 * (v(c1n) - v(xctle1.srcp) - @n.xctle1.ninp[vdssat])
let pair1_n = 1000 * (v(c1p) - v(xctle1.srcn) - @n.xctle1.ninn[vdssat])
let tail1_p = 1000 * (v(xctle1.srcp) - @n.xctle1.ntailp[vdssat])
let tail1_n = 1000 * (v(xctle1.srcn) - @n.xctle1.ntailn[vdssat])
let pair2_p = 1000 * (vds_p - vdsat_p)
let pair2_n = 1000 * (vds_n - vdsat_n)
let tail2_p = 1000 * (v(xctle2.srcp) - @n.xctle2.ntailp[vdssat])
let tail2_n = 1000 * (v(xctle2.srcn) - @n.xctle2.ntailn[vdssat])
let pair1 = (pair1_p lt pair1_n) * pair1_p + (pair1_p ge pair1_n) * pair1_n
let tail1 = (tail1_p lt tail1_n) * tail1_p + (tail1_p ge tail1_n) * tail1_n
let pair2 = (pair2_p lt pair2_n) * pair2_p + (pair2_p ge pair2_n) * pair2_n
let tail2 = (tail2_p lt tail2_n) * tail2_p + (tail2_p ge tail2_n) * tail2_n
meas tran tail1_least min tail1 from=1n to=16n
meas tran pair1_least min pair1 from=1n to=16n
meas tran tail2_least min tail2 from=1n to=16n
meas tran pair2_least min pair2 from=1n to=16n
echo "ctle1_tail_headroom_mv = $&tail1_least"
echo "ctle1_pair_headroom_mv = $&pair1_least"
echo "ctle2_tail_headroom_mv = $&tail2_least"
echo "ctle2_pair_headroom_mv = $&pair2_least"
.endc
.end
