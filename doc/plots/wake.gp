# -----------------------------------------------------------------------------
# wake.gp  Oscillator start from enable at tt
# -----------------------------------------------------------------------------
# gnuplot -e "run='FOLDER'; out='FILE.png'" doc/plots/wake.gp

set terminal pngcairo size 900,480 font ",10"
set output out
set multiplot layout 2,1
set xrange [0:70]
set lmargin 10
set grid
set key bottom right
unset xlabel

set ylabel "V"
set title "Timing capacitors and buffered Vr1 from enable (EN rises at 2 us)"
plot run.'/ca.txt' u ($1*1e6):2 w l lw 1.5 t 'C_A', \
     run.'/cb.txt' u ($1*1e6):2 w l lw 1.5 t 'C_B', \
     run.'/vr1b.txt' u ($1*1e6):2 w l t 'vr1b'

set xlabel "time (us)"
set title "Enable, clock and READY"
plot run.'/en.txt' u ($1*1e6):2 w l t 'EN', \
     run.'/clk.txt' u ($1*1e6):2 w l lw 1.5 t 'CLK', \
     run.'/ready.txt' u ($1*1e6):($2*0.9) w l lw 2 t 'READY (scaled 0.9)'
unset multiplot
