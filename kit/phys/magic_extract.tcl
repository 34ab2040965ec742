# Extraction run inside Magic by `tuvk lvs` (TUVK_MODE=lvs: devices and connectivity,
# for netgen) and `tuvk pex` (TUVK_MODE=pex: devices with R and C, for simulation).
# Reads the .mag cells `tuvk layout` saved (TUVK_MAG), works on a flattened copy of the
# top cell so every device is extracted in one cell, and writes TUVK_SPICE.
set top $env(TUVK_TOP)
set work [file dirname $env(TUVK_SPICE)]
file mkdir $work
cd $work
addpath $env(TUVK_MAG)
drc off

if {[catch {
    load $top
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    if {$env(TUVK_MODE) eq "pex"} {
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
    } else {
        extract all
        ext2spice lvs
    }
    ext2spice -o $env(TUVK_SPICE)
} err]} {
    puts stderr "TUVK-ERROR: $err\n$::errorInfo"
    quit -noprompt
}
puts "TUVK-OK"
quit -noprompt
