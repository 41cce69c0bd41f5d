# ============================================================================
# eye2d.gp   two-dimensional eye from the logic's margin scan
# ============================================================================
# build/bin/miyori-link train --fit FIT --out build/link && gnuplot -e "scan='build/link/eye2d.txt'; out='doc/plots/eye2d.png'" doc/plots/eye2d.gp

if (!exists("scan")) scan = "build/link/eye2d.txt"
if (!exists("out")) out = "doc/plots/eye2d.png"

set terminal pngcairo size 640,480 font ",10"
set output out

# colour is log10(errors + 1), so an error-free point is 0 (green)
if (!exists("half_step_mv")) half_step_mv = 1.5
set xlabel "interpolator code of phase 0"
set ylabel "threshold offset (mV)"
set cblabel "log10(errors + 1)"
set palette defined (0 "#cfe8cf", 0.3 "#ffe08a", 1.5 "#e8590c", 3.5 "#7f0000")
set cbrange [0:*]
set grid front
set key off
plot scan using 1:2:(0.45):(half_step_mv):(log10($3 + 1)) with boxxyerror fillstyle solid noborder palette
