# Extraction run inside Magic by `tuvk lvs` (TUVK_MODE=lvs: devices and connectivity,
# for netgen) and `tuvk pex` (TUVK_MODE=pex: devices with R and C, for simulation).
# Reads the .mag cells `tuvk layout` saved (TUVK_MAG), works on a flattened copy of the
# top cell so every device is extracted in one cell, and writes TUVK_SPICE.
# pex also writes TUVK_SPICE_C, the same extraction without resistance: Magic 8.3.629's extresist
# turns the coupling capacitances of every net it networks into capacitances to ground and drops
# that net's own ground capacitance, so the kit takes every capacitance from this C-only run and
# only the devices and resistor networks from the R run (kit/phys/reduce.tcl). TUVK_LABELS (pex
# only, optional): lines "net layer x y" (um), labels put on the flattened copy only, so the
# top cell's inner nets keep their schematic names in the extracted netlist (the GDS that LVS
# reads has no labels in child cells).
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
        if {[info exists env(TUVK_LABELS)] && [file isfile $env(TUVK_LABELS)]} {
            set f [open $env(TUVK_LABELS)]
            foreach line [split [read $f] \n] {
                if {[llength $line] != 4} continue
                lassign $line name layer x y
                box ${x}um ${y}um ${x}um ${y}um
                label $name c $layer
            }
            close $f
            select top cell
        }
        extract do resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $env(TUVK_SPICE_C)
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        ext2spice -o $env(TUVK_SPICE)
    } else {
        extract all
        ext2spice lvs
        ext2spice -o $env(TUVK_SPICE)
    }
} err]} {
    puts stderr "TUVK-ERROR: $err\n$::errorInfo"
    quit -noprompt
}
puts "TUVK-OK"
quit -noprompt
