# Output noise spectral density: gnuplot -c noise.gp out.png onoise.txt
set output ARG1
set logscale xy
set format x "1e%T"
set autoscale xfix
set xlabel "frequency (Hz)"
set ylabel "output noise (nV/sqrt(Hz))"
plot ARG2 using 1:($2*1e9) with lines lw 2 title "v(out), .noise"
