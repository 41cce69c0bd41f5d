front-end bias start-up from a supply ramp
* ============================================================================
* startup.sp   bias and CTLE currents after vdd ramps from zero
* ============================================================================

.include header.spice
.include netlist.spice
.include front_end.sp

* ----------------------------------------------------------------------------
* Supply ramp, reference and controls
* ----------------------------------------------------------------------------
* The supply rises in 10 ns with the reference already on, so the loop
* starts from zero current and the operating point cannot pick its state.
vsup    vdd  0   pwl(0 0 10n {vdd})
iref    vdd  ibias 50u
vcal    cal  0   0

.tran 10p 300n
.control
set wr_singlescale
set wr_vecnames
run
let supply = -i(vsup)
wrdata out.dat v(vbn) supply
meas tran vbn_v find v(vbn) at=300n
meas tran rgm_v find v(xbias.ngm) at=300n
meas tran cm_out_v find v(slp) at=300n
meas tran supply_a find supply at=300n
.endc
.end
