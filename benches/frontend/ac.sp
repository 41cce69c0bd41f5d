front-end small-signal gains through the channel
* ============================================================================
* ac.sp   stage gains and peaking from the transmitter to the slicers
* ============================================================================

.include header.spice
.include netlist.spice
.include channel/channel.sp
.include front_end.sp

* ----------------------------------------------------------------------------
* Bench transmitter, 50 ohm and 150 fF a leg
* ----------------------------------------------------------------------------
vtxp    txp  0   dc 0 ac 0.5
vtxn    txn  0   dc 0 ac -0.5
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

.ac lin 400 100meg 40g
.control
run
let tap = db(v(tp)-v(tn))
let ctle1 = db(v(c1p)-v(c1n)) - tap
let ctle2 = db(v(slp)-v(sln)) - db(v(c1p)-v(c1n))
let front = db(v(slp)-v(sln)) - db(v(inp)-v(inn))
let pair = db(v(slp)-v(sln)) - tap
let tappad = tap - db(v(inp)-v(inn))
let source = db(v(slp)-v(sln))
wrdata out.dat front pair ctle1 ctle2
meas ac tap_db find tappad at=100meg
meas ac source_dc_db find source at=100meg
let source_dc_gain = 10^(source_dc_db/20)
echo "source_dc_gain = $&source_dc_gain"
meas ac ctle1_dc_db find ctle1 at=100meg
meas ac ctle1_10g_db find ctle1 at=10g
meas ac ctle2_dc_db find ctle2 at=100meg
meas ac ctle2_10g_db find ctle2 at=10g
meas ac front_dc_db find front at=100meg
meas ac front_10g_db find front at=10g
meas ac pair_dc_db find pair at=100meg
meas ac pair_10g_db find pair at=10g
meas ac pair_max_db max pair
let peaking_db = pair_10g_db - pair_dc_db
echo "peaking_db = $&peaking_db"
.endc
.end
