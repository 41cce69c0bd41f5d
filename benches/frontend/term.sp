front-end termination, taps, switch resistance and calibration short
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
* Normal mode at every code, pads driven by 1 mA differential
* ----------------------------------------------------------------------------
X0      a0p a0n o0p o0n vcm caloff gh gl gl gl gl gl gl gl vdd 0 rx_term
X1      a1p a1n o1p o1n vcm caloff gl gh gl gl gl gl gl gl vdd 0 rx_term
X2      a2p a2n o2p o2n vcm caloff gl gl gh gl gl gl gl gl vdd 0 rx_term
X3      a3p a3n o3p o3n vcm caloff gl gl gl gh gl gl gl gl vdd 0 rx_term
X4      a4p a4n o4p o4n vcm caloff gl gl gl gl gh gl gl gl vdd 0 rx_term
X5      a5p a5n o5p o5n vcm caloff gl gl gl gl gl gh gl gl vdd 0 rx_term
X6      a6p a6n o6p o6n vcm caloff gl gl gl gl gl gl gh gl vdd 0 rx_term
X7      a7p a7n o7p o7n vcm caloff gl gl gl gl gl gl gl gh vdd 0 rx_term
i0p     0    a0p  0.5m
i0n     a0n  0    0.5m
i1p     0    a1p  0.5m
i1n     a1n  0    0.5m
i2p     0    a2p  0.5m
i2n     a2n  0    0.5m
i3p     0    a3p  0.5m
i3n     a3n  0    0.5m
i4p     0    a4p  0.5m
i4n     a4n  0    0.5m
i5p     0    a5p  0.5m
i5n     a5n  0    0.5m
i6p     0    a6p  0.5m
i6n     a6n  0    0.5m
i7p     0    a7p  0.5m
i7n     a7n  0    0.5m

* ----------------------------------------------------------------------------
* Normal mode, 100 uA from the code 3 tap through its switch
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
let pad_ohm = (v(a3p)-v(a3n))/1m
let tap_ratio = (v(o3p)-v(o3n))/(v(a3p)-v(a3n))
let switch_ohm = (v(btp)-v(xswitch.p3))/100u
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

* every code's tap and pad resistance, and the steps between neighbours
let pad_ohm_min = 1e9
let pad_ohm_max = 0
let tap_step_db_min = 1e9
let tap_step_db_max = -1e9
let code = 0
while code < 8
  let pad = (v(a{$&code}p)-v(a{$&code}n))/1m
  let ratio = (v(o{$&code}p)-v(o{$&code}n))/(v(a{$&code}p)-v(a{$&code}n))
  echo "tap_ratio_code$&code = $&ratio"
  if pad < pad_ohm_min
    let pad_ohm_min = pad
  end
  if pad > pad_ohm_max
    let pad_ohm_max = pad
  end
  if code > 0
    let step = db(ratio/last_ratio)
    if step < tap_step_db_min
      let tap_step_db_min = step
    end
    if step > tap_step_db_max
      let tap_step_db_max = step
    end
  end
  let last_ratio = ratio
  let code = code + 1
end
echo "pad_ohm_min = $&pad_ohm_min"
echo "pad_ohm_max = $&pad_ohm_max"
echo "tap_step_db_min = $&tap_step_db_min"
echo "tap_step_db_max = $&tap_step_db_max"
wrdata out.dat pad_ohm tap_ratio switch_ohm cal_pad_ohm cal_out_mv
.endc
.end
