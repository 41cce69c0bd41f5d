front-end termination, switch resistance and calibration short
* ============================================================================
* term.sp   rx_term at DC in normal and calibration modes
* ============================================================================

.include header.spice
.include netlist.spice

Xbias   ibias vbn vcm vdd 0                      bias_gen
vsup    vdd  0   {vdd}
iref    vdd  ibias 50u
vcalon  calon 0  {vdd}
vcaloff caloff 0 0
vgh     gh   0   {vdd}
vgl     gl   0   0

* ----------------------------------------------------------------------------
* Normal mode, pads driven by 1 mA differential
* ----------------------------------------------------------------------------
Xnorm   ap an atp atn vcm caloff gl gl gl gh gl gl gl gl vdd 0 rx_term
iap     0    ap   0.5m
ian     an   0    0.5m

* ----------------------------------------------------------------------------
* Normal mode, 100 uA through the switches
* ----------------------------------------------------------------------------
Xswitch bp bn btp btn vcm caloff gl gl gl gh gl gl gl gl vdd 0 rx_term
ibt     0    btp  100u
ibn     btn  0    100u

* ----------------------------------------------------------------------------
* Calibration mode, pads driven by 1 mA differential
* ----------------------------------------------------------------------------
Xcal    cp cn ctp ctn vcm calon gl gl gl gh gl gl gl gl vdd 0 rx_term
icp     0    cp   0.5m
icn     cn   0    0.5m

.control
op
let pad_ohm = (v(ap)-v(an))/1m
let tap_ratio = (v(atp)-v(atn))/(v(ap)-v(an))
let switch_ohm = (v(btp)-v(xswitch.tapp))/100u
let vcm_v = v(vcm)
let cal_pad_ohm = (v(cp)-v(cn))/1m
let cal_out_mv = (v(ctp)-v(ctn))*1e3
let cal_cm_mv = (v(ctp)-v(vcm))*1e3
echo "pad_ohm = $&pad_ohm"
echo "tap_ratio = $&tap_ratio"
echo "switch_ohm = $&switch_ohm"
echo "vcm_v = $&vcm_v"
echo "cal_pad_ohm = $&cal_pad_ohm"
echo "cal_out_mv = $&cal_out_mv"
echo "cal_cm_mv = $&cal_cm_mv"
wrdata out.dat pad_ohm tap_ratio switch_ohm cal_pad_ohm cal_out_mv
.endc
.end
