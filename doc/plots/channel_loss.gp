# ============================================================================
# channel_loss.gp   SDD21 of the project channel
# ============================================================================
# make -C model && build/bin/miyori channel --out build/channel && gnuplot -e "s21='build/channel/s21.txt'" doc/plots/channel_loss.gp

if (!exists("s21")) s21 = "build/channel/s21.txt"
if (!exists("out")) out = "doc/plots/channel_loss.png"

set terminal pngcairo size 640,400 font ",10"
set output out
set xlabel "frequency (GHz)"
set ylabel "|SDD21| (dB)"
set xrange [0:40]
set yrange [-40:0]
set grid
set key off
set arrow from 10, graph 0 to 10, graph 1 nohead dashtype 2 linecolor "gray40"
set label "14.0 dB at 10 GHz" at 11, -12
plot s21 using ($1 / 1e9):2 with lines linewidth 2 linecolor "navy"
