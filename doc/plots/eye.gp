# ============================================================================
# eye.gp   slicer-input eye from a miyori eye dump
# ============================================================================
# build/bin/miyori eye --wave WAVE --bits FILE.bits --h1 MV --dump build/eye.dump && gnuplot -e "dump='build/eye.dump'; corner='tt'; out='doc/plots/eye_tt.png'" doc/plots/eye.gp

if (!exists("dump")) dump = "build/eye.dump"
if (!exists("corner")) corner = "tt"
if (!exists("out")) out = "doc/plots/eye_".corner.".png"

set terminal pngcairo size 640,640 font ",10"
set output out
set multiplot layout 2,1 title sprintf("slicer-input eye, %s corner", corner)

# traces with h1 applied
set xlabel "time from eye centre (ps)"
set ylabel "differential, h1 applied (mV)"
set xrange [-50:50]
set grid
set key off
plot dump index 0 using 1:2 with lines linewidth 0.5 linecolor rgb "#c00000c0"

# opening against sampling delay
set xlabel "sampling delay from eye centre (ps)"
set ylabel "opening (mV)"
set xrange [-25:25]
set autoscale y
plot dump index 1 using 1:2 with lines linewidth 2 linecolor "navy", 0 with lines dashtype 2 linecolor "gray40"

unset multiplot
