* demux.sp   div4 and demux with a known pattern
* ============================================================================
* demux.sp   div4 and demux with a known pattern
* ============================================================================
* Template for demux.sh, which fills in the header, the netlist, the demux
* file, the data sources and the run length. clk5 stands for pi0's output and
* d0 to d3 for the four select latches. d[k] of cycle n changes 45 ps after
* the phase k edge at t0 + 50k, as a latch output does.

.include @HEADER@
.include @NETLIST@
.include @DEMUX@

* ----------------------------------------------------------------------------
* Bench sources behind 50 ohm
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vck  ck5s 0 pulse(0 {vdd} 87.5p 25p 25p 75p 200p)
Rck  ck5s clk5 {50*rscale}
@SOURCES@
Rd0  d0s d0 {50*rscale}
Rd1  d1s d1 {50*rscale}
Rd2  d2s d2 {50*rscale}
Rd3  d3s d3 {50*rscale}

* ----------------------------------------------------------------------------
* Divider and demux
* ----------------------------------------------------------------------------
Xdiv clk5 clk_word vdd 0 div4
Xdmx clk5 d0 d1 d2 d3 clk_word data0 data1 data2 data3 data4 data5 data6 data7
+    data8 data9 data10 data11 data12 data13 data14 data15 vdd 0 demux

* ----------------------------------------------------------------------------
* Loads: a logic input on each bit, the logic clock pin and wire
* ----------------------------------------------------------------------------
.subckt load a vss
Ca a vss {1f*cscale}
Cw a vss {cwire*wirefactor}
.ends
Xl0  data0  0 load
Xl1  data1  0 load
Xl2  data2  0 load
Xl3  data3  0 load
Xl4  data4  0 load
Xl5  data5  0 load
Xl6  data6  0 load
Xl7  data7  0 load
Xl8  data8  0 load
Xl9  data9  0 load
Xl10 data10 0 load
Xl11 data11 0 load
Xl12 data12 0 load
Xl13 data13 0 load
Xl14 data14 0 load
Xl15 data15 0 load
Ccw  clk_word 0 {2f*cscale}
Cw_clk_word clk_word 0 {cwire*wirefactor}
Cw_clk5 clk5 0 {cwire*wirefactor}
Cw_d0 d0 0 {cwire*wirefactor}
Cw_d1 d1 0 {cwire*wirefactor}
Cw_d2 d2 0 {cwire*wirefactor}
Cw_d3 d3 0 {cwire*wirefactor}

.control
set noaskquit
tran 1p @STOP@ uic
wrdata wave.txt v(clk_word) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6)
+ v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15)
quit
.endc
.end
