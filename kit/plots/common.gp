# Shared look of the datasheet plots (kit/datasheet.tcl loads it with -e before each script): small PNG, grid.
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key top right
