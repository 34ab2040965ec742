# Channel AC response with the high-pass corner: gnuplot -c ac.gp out.png ac.txt f_hp_Hz
set output ARG1
set logscale x
set format x "1e%T"
set autoscale xfix
set xlabel "frequency (Hz)"
set ylabel "|Zt| = |v(out)/I(in)| (kOhm)"
fhp = real(ARG3)
set arrow from fhp, graph 0 to fhp, graph 1 nohead dt 2 lw 2
set label sprintf("f_hp = %.2f MHz", fhp/1e6) at fhp, graph 0.08 offset 1,0
plot ARG2 using 1:($2/1e3) with lines lw 2 title "transimpedance"
