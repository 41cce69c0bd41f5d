* ============================================================================
* fixture_kickback.sp   behavioural lane cells with a known kick
* ============================================================================
.model track sw vt=0.28 vh=0 ron=10 roff=1e12
.model pass sw vt=0.49 vh=0 ron=10 roff=1e12

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

.subckt bias_gen ibias vbn vcm vdd vss
Rbias ibias vss 8k
Bvbn  vbn vss V = 0.38
Bvcm  vcm vss V = 0.49
.ends bias_gen

.subckt rx_term inp inn outp outn vcm cal_short gsel0 gsel1 gsel2 gsel3 gsel4
+ gsel5 gsel6 gsel7 vdd vss
Rp    inp vcm 50
Rn    inn vcm 50
Bp    outp vss V = v(inp)
Bn    outn vss V = v(inn)
.ends rx_term

* A stage has a gain of 0.5 and 50 ohm a side at 0.5 V. The second stage,
* told apart by its ntail of 140, adds the kick to its output as a shape in
* time. It rises to a tenth of the kick from 100 to 110 ps and stays there,
* apart from a spike to 1.5 times the kick from 300 to 320 ps, in a period
* that the bench leaves out, and a trapezoid from 720 to 730 ps, flat at the
* full kick to 745 ps and back to a tenth at 789 ps. The kick's size in mV at
* slp - sln and at the common mode follows the sign of the stage's input,
* which the kick cannot reach. Beyond 40 mV at that input, which only the
* bench's large level reaches (80 mV there), large_factor scales the kick. The
* trip decks hold no stage.
.param kick_plus_mv=-3.0 kick_minus_mv=1.2 cm_plus_mv=2.0 cm_minus_mv=-0.7 large_factor=0.5

.subckt ctle_stage inp inn outp outn vbn vdd vss nin=72 ntail=70 rl=280 rs=600 cs=120f
.param kick_on = {ntail > 100 ? 1 : 0}
Bshape shape vss V = kick_on*pwl(time, 0, 0, 100e-12, 0, 110e-12, 0.1, 300e-12, 0.1,
+ 310e-12, 1.5, 320e-12, 0.1, 720e-12, 0.1, 730e-12, 1, 745e-12, 1, 789e-12, 0.1, 1, 0.1)
Bsz   size vss V = abs(v(inp) - v(inn)) > 0.04 ? large_factor : 1
Bkd   kd vss V = 1e-3*v(size)*(v(inp) - v(inn) > 0 ? kick_plus_mv : kick_minus_mv)
Bkc   kc vss V = 1e-3*v(size)*(v(inp) - v(inn) > 0 ? cm_plus_mv : cm_minus_mv)
Bp    sp vss V = 0.5 + 0.25*(v(inp) - v(inn)) + v(shape)*(v(kc) + v(kd)/2)
Bn    sn vss V = 0.5 - 0.25*(v(inp) - v(inn)) + v(shape)*(v(kc) - v(kd)/2)
Rp    sp outp 50
Rn    sn outn 50
.ends ctle_stage

* ----------------------------------------------------------------------------
* Slicer, DAC and select
* ----------------------------------------------------------------------------

* The sample and hold of fixture_cells.sp, sampling 2.5 ps after the clock's
* 50 % point. Its hold capacitors are 20 aF, so that their charge sharing on
* reconnection stays below 0.05 mV at the slicer input.
.subckt slicer inp inn trimp trimn clk q qb vdd vss dvtp=0 dvtn=0
Bbar  clkbar vss V = 0.7 - v(clk)
Sp    inp hp clkbar vss track
Sn    inn hn clkbar vss track
Chp   hp vss 0.02f
Chn   hn vss 0.02f
Bcmp  cmp vss V = (v(hp) - v(hn) - 0.5*(v(trimp) - v(trimn)) + dvtp - dvtn) > 0 ? 0.7 : 0
Sq    cmp hq clk vss pass
Chq   hq vss 1f
Bq    q vss V = v(hq)
Bqb   qb vss V = 0.7 - v(hq)
.ends slicer

.subckt offset_dac b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss
Bcode code vss V = (v(b0) > 0.35) + 2*(v(b1) > 0.35) + 4*(v(b2) > 0.35) + 8*(v(b3) > 0.35) + 16*(v(b4) > 0.35) + 32*(v(b5) > 0.35)
Btp   trimp vss V = 0.5 + 0.003*(v(code) - 32)
Btn   trimn vss V = 0.5 - 0.003*(v(code) - 32)
.ends offset_dac

* The clock load lowers the clock's high level to 0.667 V behind the bench's
* 50 ohm, so a rising edge crosses 0.35 V 13.1 ps after its ramp starts and a
* falling edge 11.9 ps after. A falling 50 % point then lies 1.25 ps ahead of
* the rising one of the phase two steps later.
.subckt dfe_select up dn sel force_up force_dn clk d vdd vss
Rload up vss 1meg
Rd    d vss 1meg
Rclk  clk vss 1k
.ends dfe_select
