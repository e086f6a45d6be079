# -----------------------------------------------------------------------------
# trim_corners.gp  Frequency and residual after trim at three corners
# -----------------------------------------------------------------------------
# gnuplot -e "runs='FOLDER'; out='FILE.png'" doc/plots/trim_corners.gp

set terminal pngcairo size 900,420 font ",10"
set output out
set multiplot layout 1,2
set xlabel "temperature (C)"
set grid
set key top right

tt = runs.'/tt_vdd_1.8/trim_sweep.txt'
ss = runs.'/ss_cold_vdd_1.8/trim_sweep.txt'
ff = runs.'/ff_hot_vdd_1.8/trim_sweep.txt'

set ylabel "kHz"
set title "Frequency before trim, 1.8 V"
plot ss u 1:2 w lp pt 7 t 'ss', tt u 1:2 w lp pt 7 t 'tt', ff u 1:2 w lp pt 7 t 'ff'

set ylabel "%"
set title "Residual after trim"
set yrange [-0.1:0.1]
set key bottom right
plot ss u 1:(100*($2/$3-1)) w lp pt 7 t 'ss', tt u 1:(100*($2/$3-1)) w lp pt 7 t 'tt', \
     ff u 1:(100*($2/$3-1)) w lp pt 7 t 'ff'
unset multiplot
