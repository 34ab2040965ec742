# Patch (Magic, top cell disc): a metal3 strap from the o1 column to the o2 column 3 um above the
# comparator cell's lower edge (both columns run through there, from the DAC's cascodes up to the
# comparator's o1 and o2 tracks; nothing else of the comparator lies on metal3 between them).
namespace eval ::fault_short_o1_o2 {
    namespace path ::tuvk::lay
    set x1 [dict get $::disclay::gcols o1]
    set x2 [dict get $::disclay::gcols o2]
    lassign [bbox Xcmp] - by1 - by2
    set y [expr {$by1 + 3.0}]
    rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}
