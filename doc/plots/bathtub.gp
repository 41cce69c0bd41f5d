# ============================================================================
# bathtub.gp   phase-0 bathtub from the logic's margin scan
# ============================================================================
# build/bin/miyori-link train --fit FIT --out build/link && gnuplot -e "scan='build/link/bathtub.txt'; out='doc/plots/bathtub.png'" doc/plots/bathtub.gp

if (!exists("scan")) scan = "build/link/bathtub.txt"
if (!exists("out")) out = "doc/plots/bathtub.png"

set terminal pngcairo size 640,360 font ",10"
set output out

# zero counts are drawn at 0.5 so that the log scale keeps them
set xlabel "interpolator code of phase 0"
set ylabel "errors a scan point (0 drawn at 0.5)"
set xrange [-0.5:63.5]
set xtics 0,8,64
set logscale y
set yrange [0.3:*]
set grid
set key off
if (exists("trained")) set arrow from trained, graph 0 to trained, graph 1 nohead dashtype 2 linecolor "gray40"
plot scan using 1:($2 > 0 ? $2 : 0.5) with linespoints pointtype 7 pointsize 0.6 linewidth 1.5 linecolor "navy"
