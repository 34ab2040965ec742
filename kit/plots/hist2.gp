# Two Monte Carlo distributions on one histogram (tuvk compare): gnuplot -c hist2.gp out.png bin xlabel
# xmin xmax a.dat a_name b.dat b_name; each .dat holds one value per line.
set output ARG1
bw = real(ARG2)
bin(x) = bw * floor(x / bw) + bw / 2
set xlabel ARG3
set xrange [real(ARG4):real(ARG5)]
set ylabel "runs"
set style fill solid 0.4
set boxwidth bw absolute
set yrange [0:*]
plot ARG6 using (bin($1)):(1.0) smooth frequency with boxes title ARG7, \
     ARG8 using (bin($1)):(1.0) smooth frequency with boxes title ARG9
