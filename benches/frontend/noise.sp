front-end output noise at the slicer inputs
* ============================================================================
* noise.sp   integrated differential noise at the CTLE 2 output
* ============================================================================

.include header.spice
.include netlist.spice
.include channel/channel.sp
.include front_end.sp

* ----------------------------------------------------------------------------
* Bench transmitter, 50 ohm and 150 fF a leg
* ----------------------------------------------------------------------------
vtxp    txp  0   dc 0 ac 1
vtxn    txn  0   0
rtxp    txp  ap  50
rtxn    txn  an  50
ctxp    ap   0   150f
ctxn    an   0   150f
Xch     ap an inp inn channel

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
vsup    vdd  0   {vdd}
iref    vdd  ibias 50u
vcal    cal  0   0

.control
set wr_singlescale
set wr_vecnames
noise v(slp,sln) vtxp dec 20 10meg 500g 1
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_rms_uv = $&noise_uv"
setplot noise1
wrdata out.dat onoise_spectrum
* every source's own density, for the split by source
set filetype=ascii
write noise_devices.raw
.endc
.end
