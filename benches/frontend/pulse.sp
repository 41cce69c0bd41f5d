front-end pulse response through the channel
* ============================================================================
* pulse.sp   single-bit pulse from the bench transmitter to the slicers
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

.tran 0.5p 4n
.control
set wr_singlescale
set wr_vecnames
run
let out = v(slp)-v(sln)
let mid = v(c1p)-v(c1n)
let tap = v(tp)-v(tn)
let pad = v(inp)-v(inn)
let supply = -i(vsup)
wrdata out.dat out mid tap pad supply
meas tran supply_a avg supply from=0.2n to=4n
meas tran cm_out_v avg v(slp) from=0.2n to=0.9n
meas tran cm_mid_v avg v(c1p) from=0.2n to=0.9n
meas tran vcm_v avg v(vcm) from=0.2n to=0.9n
.endc
.end
