# Output waveforms: gnuplot -c wave.gp out.png file1 title1 file2 title2 ... (time s, v(out) V per line)
set output ARG1
set xlabel "time (ns)"
set ylabel "v(out) (V)"
set xrange [18:50]
set key bottom right
plot for [i=2:ARGC:2] ARGV[i] using ($1*1e9):2 with lines lw 2 title ARGV[i+1]
