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
# Magic's ihp-sg13g2 tech connects the npn13g2 emitter window (gemitterc) to no other layer, so the
# emitter of an extracted npn13g2 is a node of its own where the process contacts the metal1 over
# the window. Per window of the flattened cell: {window-node metal-node x y} (internal units, as
# the .mag writes them), the metal's node as getnode names it (via1 there, else metal1). Every
# netlist written here takes the metal's node for the window's: in the R+C netlist that is the
# net's main node (extresist keeps no node on the emitter's metal, which carries no device
# terminal), so the metal's resistance between the emitter and the rest of its net is not extracted.
# The windows are read from a second flattened copy saved under another name (saving the cell that
# is extracted would put the save's time stamp in its .ext).
proc tuvk_emitters {top cell} {
    load $top
    flatten ${top}_windows
    load ${top}_windows
    save ${top}_windows
    set f [open ${top}_windows.mag]; set lines [split [read $f] \n]; close $f
    file delete ${top}_windows.mag
    load $cell
    set on 0
    set out {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { set on [expr {$layer eq "gemitterc"}]; continue }
        if {!$on || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set x [expr {($a + $c) / 2}]; set y [expr {($b + $d) / 2}]
        box values [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        select area gemitterc
        set g [lindex [getnode] 0]
        select clear
        set m ""
        foreach t {via1 metal1} {
            if {$m ne ""} break
            select area $t
            set m [lindex [getnode] 0]
            select clear
        }
        if {$g eq "" || $m eq ""} { error "npn13g2 emitter window at ($x $y): no node or no metal over it" }
        lappend out [list $g $m $x $y]
    }
    return $out
}

# Rewrite a SPICE file of ext2spice with nodes renamed (old -> new, whole node names only).
proc tuvk_rename {file map} {
    if {![dict size $map]} return
    set f [open $file]; set text [read $f]; close $f
    set out [lmap line [split $text \n] {
        join [lmap w [split $line " "] { expr {[dict exists $map $w] ? [dict get $map $w] : $w} }] " "
    }]
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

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
    units internal
    set emitters [tuvk_emitters $top ${top}_flat]
    units microns
    set f [open emitters.txt w]; foreach e $emitters { puts $f $e }; close $f
    set tometal [dict create]
    foreach e $emitters { dict set tometal [lindex $e 0] [lindex $e 1] }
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
        tuvk_rename $env(TUVK_SPICE_C) $tometal
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        ext2spice -o $env(TUVK_SPICE)
        tuvk_rename $env(TUVK_SPICE) $tometal
    } else {
        extract all
        ext2spice lvs
        ext2spice -o $env(TUVK_SPICE)
        tuvk_rename $env(TUVK_SPICE) $tometal
    }
} err]} {
    puts stderr "TUVK-ERROR: $err\n$::errorInfo"
    quit -noprompt
}
puts "TUVK-OK"
quit -noprompt
