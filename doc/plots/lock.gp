# usage: gnuplot -e "table='settling_cycles.txt'; output='lock_tt.png'" doc/plots/lock.gp
set terminal pngcairo size 760,420 font ",10"
set output output
set title "Settling run at tt: SAFF on transistors, logic in Verilator, oscillator and divider behavioural"
set xlabel "reference cycle"
set ylabel "phase error at the detector, t_{div} - t_{ref} (ps)"
set y2label "fine code"
set ytics nomirror
set y2tics
set grid
set key top right
# the logic loads the preset on edge 6 and takes its first decision at edge 8
first = 8
plot table every ::1 using 1:($1 >= first ? $2 : NaN) axes x1y1 with linespoints pointtype 7 pointsize 0.4 linewidth 1.2 title "phase error", \
     table every ::1 using 1:($1 >= first ? $3 : NaN) axes x1y2 with steps linewidth 1.2 title "fine code", \
     table every ::1 using 1:($1 >= first && $5 == 1 ? $2 : NaN) axes x1y1 with points pointtype 7 pointsize 0.5 linecolor rgb "black" title "lock high"
