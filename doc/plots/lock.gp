# usage: gnuplot -e "table='loop_phase.txt'; output='lock_tt.png'" doc/plots/lock.gp
set terminal pngcairo size 720,400 font ",10"
set output output
set title "Transistor loop at tt: phase error at the detector"
set xlabel "time (us)"
set ylabel "phase error, divided clock after reference (ps)"
set grid
set key off
plot table every ::1 using ($2*1e6):3 with linespoints pointtype 7 pointsize 0.5 linewidth 1.5
