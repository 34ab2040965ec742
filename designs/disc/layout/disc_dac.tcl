# disc_dac: the trim DAC (subckt disc_dac), routed by disc_lib.tcl. Its 89 unit devices (bits 0-5:
# 1, 2, 4, 8, 16, 32; the pedestal XUP 16; the reference diode XMR 10) and 7 tied-off dummies
# stand as single slots in a 12 x 8 array in common centroid: the slots pair off through the
# array's centre, (r, c) with (11 - r, 7 - c), and every device takes whole pairs (bit 0 and one
# dummy share the innermost pair), so each device's centroid is the array's centre and a linear
# gradient of threshold or oxide cancels in every bit, the pedestal and the reference alike. Pairs
# are handed out from the centre outwards, each to the device that has the largest share of its
# pairs still to place, so every device spreads over the whole array. Above the array a row of the
# two cascodes (left: next to the comparator's o1 and o2 columns) and the twelve gate switches.
namespace eval ::disc_dac {
    namespace path {::tuvk::lay ::disclay}
    begin disc_dac
    set pm [portmap disc Xdac]
    set cols [dict create]
    dict for {p n} $pm { dict set cols $p [dict get $::disclay::gcols $n] }

    set R 12; set C 8
    set groups {XU5 XU4 XUP XMR XU3 XU2 XU1}
    set need [dict create]
    foreach g $groups {
        set p [params $g]
        dict set need $g [expr {int([getdef $p m 1]) / 2}]
    }
    set total $need
    # pairs by distance from the centre (ties by row, column)
    set pairs {}
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set rr [expr {$R - 1 - $r}]; set cc [expr {$C - 1 - $c}]
            if {$r * $C + $c > $rr * $C + $cc} continue
            set d [expr {($r - ($R - 1) / 2.0) ** 2 + ($c - ($C - 1) / 2.0) ** 2}]
            lappend pairs [list $d $r $c $rr $cc]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
    set slot [dict create]
    set ndum 0
    set idx [dict create]
    foreach pr $pairs {
        lassign $pr d r c rr cc
        if {![dict exists $slot "$r,$c"] && [llength [dict keys $slot]] == 0} {
            # innermost pair: bit 0 and a dummy
            dict set slot "$r,$c" [list XU0 XU0_u0]
            dict set slot "$rr,$cc" [list XU0 dummy_$ndum vss]; incr ndum
            continue
        }
        set best ""; set bf -1
        foreach g $groups {
            set left [dict get $need $g]
            if {$left <= 0} continue
            set f [expr {double($left) / [dict get $total $g]}]
            if {$f > $bf} { set bf $f; set best $g }
        }
        if {$best eq ""} {
            dict set slot "$r,$c" [list XU0 dummy_$ndum vss]; incr ndum
            dict set slot "$rr,$cc" [list XU0 dummy_$ndum vss]; incr ndum
            continue
        }
        dict incr need $best -1
        foreach {a b} [list $r $c $rr $cc] {
            dict incr idx $best
            dict set slot "$a,$b" [list $best ${best}_u[dict get $idx $best]]
        }
    }
    set rowlist {}
    for {set r 0} {$r < $R} {incr r} {
        set slots {}
        for {set c 0} {$c < $C} {incr c} { lappend slots [dict get $slot "$r,$c"] }
        lappend rowlist [list n $slots]
    }
    lappend rowlist {n {XKC XKP XSP0 XSN0 XSP1 XSN1 XSP2 XSN2 XSP3 XSN3 XSP4 XSN4 XSP5 XSN5}}
    set res [rows $rowlist -x0 1.0 -cols $cols -lx0 $::disclay::lx0]
    variable bbox [dict get $res bbox]
    variable span [dict get $res span]
}
