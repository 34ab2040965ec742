# Monte Carlo histogram with the limits: gnuplot -c hist.gp out.png values.dat bin xlabel xmin xmax limit...
# values.dat: the value to histogram in column 4 (the row's unit); one red line per limit.
set output ARG1
bw = real(ARG3)
bin(x) = bw * floor(x / bw) + bw / 2
set xlabel ARG4
set xrange [real(ARG5):real(ARG6)]
set ylabel "runs"
set style fill solid 0.5
set yrange [0:*]
do for [i=7:ARGC] {
    set arrow from real(ARGV[i]), graph 0 to real(ARGV[i]), graph 1 nohead lw 2 lc rgb "red"
}
plot ARG2 using (bin($4)):(1.0) smooth frequency with boxes title "Monte Carlo runs", \
     NaN with lines lw 2 lc rgb "red" title "limit"
