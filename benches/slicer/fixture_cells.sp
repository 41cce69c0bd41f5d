* ============================================================================
* fixture_cells.sp   behavioural slicer, DAC and load for bench tests
* ============================================================================
.model track sw vt=0.28 vh=0 ron=10 roff=1e12
.model pass sw vt=0.49 vh=0 ron=10 roff=1e12

.subckt rx_term inp inn outp outn vcm cal_short gsel0 gsel1 gsel2 gsel3 gsel4
+ gsel5 gsel6 gsel7 vdd vss
Rp    inp vcm 50
Rn    inn vcm 50
Rop   inp outp 1
Ron   inn outn 1
.ends rx_term

.subckt ctle_stage inp inn outp outn vbn vdd vss nin=72 ntail=70 rl=280 rs=600 cs=120f
Bp    outp vss V = 0.5
Bn    outn vss V = 0.5
.ends ctle_stage

.subckt bias_gen ibias vbn vcm vdd vss
Rbias ibias vss 8k
Bvbn  vbn vss V = 0.38
Bvcm  vcm vss V = 0.49
.ends bias_gen

.subckt offset_dac b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss
Bcode code vss V = (v(b0) > 0.35) + 2*(v(b1) > 0.35) + 4*(v(b2) > 0.35) + 8*(v(b3) > 0.35) + 16*(v(b4) > 0.35) + 32*(v(b5) > 0.35)
Btp   trimp vss V = 0.5 + 0.003*(v(code) - 32)
Btn   trimn vss V = 0.5 - 0.003*(v(code) - 32)
.ends offset_dac

.subckt slicer inp inn trimp trimn clk q qb vdd vss dvtp=0 dvtn=0
Bbar  clkbar vss V = 0.7 - v(clk)
Sp    inp hp clkbar vss track
Sn    inn hn clkbar vss track
Chp   hp vss 1f
Chn   hn vss 1f
Bcmp  cmp vss V = (v(hp) - v(hn) - 0.5*(v(trimp) - v(trimn)) + dvtp - dvtn) > 0 ? 0.7 : 0
Sq    cmp hq clk vss pass
Chq   hq vss 1f
Bq    q vss V = v(hq)
Bqb   qb vss V = 0.7 - v(hq)
.ends slicer

.subckt dfe_select up dn sel force_up force_dn clk d vdd vss
Rload up vss 1meg
Rd    d vss 1meg
.ends dfe_select
