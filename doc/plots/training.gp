# ============================================================================
# training.gp   codes and step of rx_logic through training
# ============================================================================
# build/bin/miyori-link train --fit FIT --out build/link --trace && gnuplot -e "trace='build/link/training.txt'; out='doc/plots/training.png'" doc/plots/training.gp

if (!exists("trace")) trace = "build/link/training.txt"
if (!exists("out")) out = "doc/plots/training.png"

set terminal pngcairo size 640,520 font ",10"
set output out
set multiplot

# both panels share the time axis, so the margins are fixed
set lmargin at screen 0.13
set rmargin at screen 0.82
set xrange [0:*]
set grid

# codes
set tmargin at screen 0.97
set bmargin at screen 0.38
set format x ""
set ylabel "code"
set yrange [-1:64]
set ytics 0,8,64
set key outside right top samplen 2
plot trace using 1:3 with steps linewidth 2.5 linecolor "black" title "pi0", \
     for [slicer = 0:3] trace using 1:(column(7 + slicer)) with steps linewidth 1 \
         linecolor rgb word("#c00000 #e06000 #d0a000 #a00060", slicer + 1) title sprintf("up%d", slicer), \
     for [slicer = 0:3] trace using 1:(column(11 + slicer)) with steps linewidth 1 \
         linecolor rgb word("#0030c0 #0090d0 #00a070 #6040c0", slicer + 1) title sprintf("dn%d", slicer)

# sequencer step
set tmargin at screen 0.36
set bmargin at screen 0.09
set format x "%g"
set xlabel "time from the release of rst_n (us)" noenhanced
set ylabel "step"
set yrange [-0.5:7.5]
set ytics ("reset" 0, "cal up" 1, "cal dn" 2, "coarse" 3, "h1" 4, "fine" 5, "done" 6, "fail" 7)
set key off
plot trace using 1:2 with steps linewidth 2 linecolor "navy"

unset multiplot
