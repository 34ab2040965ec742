# The layout picture downscaled: gnuplot -c layout.gp out.png in.png width height
set terminal pngcairo size int(ARG3),int(ARG4)
set output ARG1
unset border
unset tics
unset key
set margins 0,0,0,0
set size ratio -1
plot ARG2 binary filetype=png with rgbimage
