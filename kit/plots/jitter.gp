# Jitter vs charge: gnuplot -c jitter.gp out.png hand.dat sim.dat
# hand.dat: q_fC jitter_ps (kit/hand.tcl); sim.dat: q_fC jitter_ps limit_ps (benches at the corner)
set output ARG1
set logscale y
set xlabel "charge (fC)"
set ylabel "jitter (ps)"
set xrange [0:12]
plot ARG2 using 1:2 with lines lw 2 title "hand analysis (CSA model, kit/hand.tcl)", \
     ARG3 using 1:2 with points pt 7 ps 1.5 title "ngspice, noisy transients", \
     ARG3 using 1:3 with points pt 2 ps 2 lw 2 title "limit"
