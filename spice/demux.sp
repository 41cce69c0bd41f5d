* ============================================================================
* demux.sp   capture, retime and 1:16 deserialiser on pi0
* ============================================================================
* d0 and d3 are taken on the falling edge of clk5 and d1 and d2 on the rising
* edge, each inside its own steady window. The word register loads on the
* falling edge of clk_word, half a 5 GHz period after the shift edge, so the
* logic captures data0 to data15 on the rising edge with half a word period
* of hold. data0 is phase 0 of the oldest cycle.

.subckt demux clk5 d0 d1 d2 d3 clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 vdd vss

* ----------------------------------------------------------------------------
* Local clocks
* ----------------------------------------------------------------------------
Ncfp ckf clk5 vdd vdd pmos_lvt nfin=2 l=20n   $ 2 fins: two capture flip-flops, falling edge
Ncfn ckf clk5 vss vss nmos_lvt nfin=2 l=20n   $ 2 fins: two capture flip-flops, falling edge
Nc1p ckb clk5 vdd vdd pmos_lvt nfin=2 l=20n   $ 2 fins: drives the 8-fin rising-edge buffer, FO4
Nc1n ckb clk5 vss vss nmos_lvt nfin=2 l=20n   $ 2 fins: drives the 8-fin rising-edge buffer, FO4
Ncrp ckr ckb vdd vdd pmos_lvt nfin=8 l=20n   $ 8 fins: 19 flip-flop clocks, about 7 fF, 12 ps at ss
Ncrn ckr ckb vss vss nmos_lvt nfin=8 l=20n   $ 8 fins: 19 flip-flop clocks, about 7 fF, 12 ps at ss
Ncwp cwb clk_word vdd vdd pmos_lvt nfin=8 l=20n   $ 8 fins: 16 word-register clocks, about 6 fF
Ncwn cwb clk_word vss vss nmos_lvt nfin=8 l=20n   $ 8 fins: 16 word-register clocks, about 6 fF

* ----------------------------------------------------------------------------
* Capture and retime
* ----------------------------------------------------------------------------
Xc0    d0     ckf  c0     vdd vss dff
Xc3    d3     ckf  c3     vdd vss dff
Xc1    d1     ckr  c1     vdd vss dff
Xc2    d2     ckr  c2     vdd vss dff
Xr0    c0     ckr  r0     vdd vss dff
Xr3    c3     ckr  w3     vdd vss dff

* d3 of a cycle is one rising edge later than the others, so they wait one
Xs0    r0     ckr  w0     vdd vss dff
Xs1    c1     ckr  w1     vdd vss dff
Xs2    c2     ckr  w2     vdd vss dff

* ----------------------------------------------------------------------------
* Shift register, three older words
* ----------------------------------------------------------------------------
Xp10   w0     ckr  p1_0   vdd vss dff
Xp11   w1     ckr  p1_1   vdd vss dff
Xp12   w2     ckr  p1_2   vdd vss dff
Xp13   w3     ckr  p1_3   vdd vss dff
Xp20   p1_0   ckr  p2_0   vdd vss dff
Xp21   p1_1   ckr  p2_1   vdd vss dff
Xp22   p1_2   ckr  p2_2   vdd vss dff
Xp23   p1_3   ckr  p2_3   vdd vss dff
Xp30   p2_0   ckr  p3_0   vdd vss dff
Xp31   p2_1   ckr  p3_1   vdd vss dff
Xp32   p2_2   ckr  p3_2   vdd vss dff
Xp33   p2_3   ckr  p3_3   vdd vss dff

* ----------------------------------------------------------------------------
* Word register
* ----------------------------------------------------------------------------
Xo0    p3_0   cwb  data0  vdd vss dff
Xo1    p3_1   cwb  data1  vdd vss dff
Xo2    p3_2   cwb  data2  vdd vss dff
Xo3    p3_3   cwb  data3  vdd vss dff
Xo4    p2_0   cwb  data4  vdd vss dff
Xo5    p2_1   cwb  data5  vdd vss dff
Xo6    p2_2   cwb  data6  vdd vss dff
Xo7    p2_3   cwb  data7  vdd vss dff
Xo8    p1_0   cwb  data8  vdd vss dff
Xo9    p1_1   cwb  data9  vdd vss dff
Xo10   p1_2   cwb  data10 vdd vss dff
Xo11   p1_3   cwb  data11 vdd vss dff
Xo12   w0     cwb  data12 vdd vss dff
Xo13   w1     cwb  data13 vdd vss dff
Xo14   w2     cwb  data14 vdd vss dff
Xo15   w3     cwb  data15 vdd vss dff

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ckf   ckf   vss {cwire*wirefactor}
Cw_ckb   ckb   vss {cwire*wirefactor}
Cw_ckr   ckr   vss {cwire*wirefactor}
Cw_cwb   cwb   vss {cwire*wirefactor}
Cw_c0    c0    vss {cwire*wirefactor}
Cw_c1    c1    vss {cwire*wirefactor}
Cw_c2    c2    vss {cwire*wirefactor}
Cw_c3    c3    vss {cwire*wirefactor}
Cw_r0    r0    vss {cwire*wirefactor}
Cw_w0    w0    vss {cwire*wirefactor}
Cw_w1    w1    vss {cwire*wirefactor}
Cw_w2    w2    vss {cwire*wirefactor}
Cw_w3    w3    vss {cwire*wirefactor}
Cw_p1_0  p1_0  vss {cwire*wirefactor}
Cw_p1_1  p1_1  vss {cwire*wirefactor}
Cw_p1_2  p1_2  vss {cwire*wirefactor}
Cw_p1_3  p1_3  vss {cwire*wirefactor}
Cw_p2_0  p2_0  vss {cwire*wirefactor}
Cw_p2_1  p2_1  vss {cwire*wirefactor}
Cw_p2_2  p2_2  vss {cwire*wirefactor}
Cw_p2_3  p2_3  vss {cwire*wirefactor}
Cw_p3_0  p3_0  vss {cwire*wirefactor}
Cw_p3_1  p3_1  vss {cwire*wirefactor}
Cw_p3_2  p3_2  vss {cwire*wirefactor}
Cw_p3_3  p3_3  vss {cwire*wirefactor}

.ends demux
