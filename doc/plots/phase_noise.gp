# usage: gnuplot -e "table='phase_noise_tt.txt'; output='phase_noise_tt.png'; run='signoff sim model at tt, COMMIT'" doc/plots/phase_noise.gp
set terminal pngcairo size 760,440 font ",9"
set output output
set xlabel "fine code"
set tmargin 4
set ylabel "L(1 MHz) (dBc/Hz)"
set xrange [0:2047]
set xtics 256
set grid
set key outside right top font ",8" spacing 1.1
set title "Phase noise at 1 MHz by source, tt, 800 MHz band, ngspice estimate\n".run
set arrow from 0,-96 to 2047,-96 nohead dashtype 2 linecolor rgb "gray40"
set arrow from 0,-90 to 2047,-90 nohead dashtype 3 linecolor rgb "gray40"
set label "ring budget -96" at 1100,-95 textcolor rgb "gray40"
set label "stretch row -90" at 1100,-89 textcolor rgb "gray40"

# simulated codes: total of both parts; lines: flicker carried from the 800 MHz code by the tuning equation
plot for [i=2:7] table index 0 using 1:i with points pointtype 7 pointsize 0.9 linecolor i - 1 \
        title word("vn\\_branch vp\\_branch main latch dac bias", i - 1), \
     for [i=3:6] table index 1 using 1:i with lines dashtype 2 linecolor i - 2 \
        title word("vn\\_branch vp\\_branch main latch", i - 2)." flicker carried"
