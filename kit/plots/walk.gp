# Leading-edge and CFD walk vs charge: gnuplot -c walk.gp out.png walk.dat (q_fC le_ps cfd_ps)
set output ARG1
set xlabel "charge (fC)"
set ylabel "crossing time - time at 10 fC (ps)"
plot ARG2 using 1:2 with linespoints lw 2 pt 7 title "leading edge (6 mV)", \
     ARG2 using 1:3 with linespoints lw 2 pt 5 title "CFD (0.4, 0.8 ns)"
