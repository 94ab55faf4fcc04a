# usage: gnuplot -e "table='curves.txt'; output='tuning_tt.png'; run='signoff sim dco at tt, COMMIT'" doc/plots/tuning.gp
set terminal pngcairo size 640,420 font ",9"
set output output
set xlabel "fine code"
set ylabel "frequency (MHz)"
set xrange [0:2047]
set xtics 256
set grid
set key off
set title sprintf("Tuning curves at tt, band 0 (top) to band 31 (%s)", run)
set arrow from 0,500 to 2047,500 nohead dashtype 2 linecolor rgb "gray40"
set arrow from 0,800 to 2047,800 nohead dashtype 2 linecolor rgb "gray40"
plot for [i=0:31] table index i using 2:3 with linespoints pointtype 7 pointsize 0.4 linewidth 1
