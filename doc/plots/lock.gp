# usage: gnuplot -e "table='full_loop_cycles.txt'; output='lock_tt.png'; run='make full-loop CORNER=tt, COMMIT'" doc/plots/lock.gp
set terminal pngcairo size 760,420 font ",10"
set output output
set title sprintf("Whole transistor loop at tt, logic in Verilator (%s)", run)
set xlabel "reference cycle"
set ylabel "phase error at the detector, t_{div} - t_{ref} (ps)"
set y2label "fine code"
set ytics nomirror
set y2tics
set grid
set key top right
# the divided clock's phase is set from edge 9 on, after the first decision
first = 9
set yrange [-200:200]
plot table every ::1 using 1:($1 >= first ? $2 : NaN) axes x1y1 with linespoints pointtype 7 pointsize 0.4 linewidth 1.2 title "phase error", \
     table every ::1 using 1:($1 >= first ? $3 : NaN) axes x1y2 with steps linewidth 1.2 title "fine code", \
     table every ::1 using 1:($1 >= first && $5 == 1 ? $2 : NaN) axes x1y1 with points pointtype 7 pointsize 0.5 linecolor rgb "black" title "lock high"
