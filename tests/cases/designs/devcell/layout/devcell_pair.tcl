# devcell_pair: the matched pair X1/X2 in one row, common centroid ABBA, one finger per
# device slot, a tied-off dummy at each end, inside an n-well with a closed ntap ring to vdd.
# Finger size comes from the netlist: each slot is one finger (w/ng) of its device.
namespace eval ::devcell_pair {
    namespace path ::tuvk::lay
    begin devcell_pair

    set order {dummy X1 X2 X2 X1 dummy}   ;# ABBA, dummies outside
    foreach dev {X1 X2} {
        if {[dict get [params $dev] ng] != [llength [lsearch -all $order $dev]]} {
            error "devcell_pair: $dev must have one finger (ng) per ABBA slot"
        }
    }

    # Place the slots, pitch = finger width + 1 um; a dummy is a finger of X1 tied to vdd.
    set fingers {}
    set k 0
    foreach who $order {
        set dev [expr {$who eq "dummy" ? "X1" : $who}]
        set x [expr {$k == 0 ? 0 : $k * $pitch}]
        set f [device $dev $x 0 -name ${who}_$k nf 1 botc 0]
        if {$k == 0} {
            lassign [dict get $f bbox] x1 - x2
            set pitch [expr {$x2 - $x1 + 1.0}]
        }
        lappend fingers $who $f
        incr k
    }
    lassign [dict get [lindex $fingers 1] bbox] - by1 - by2
    set bx1 [lindex [dict get [lindex $fingers 1] bbox] 0]
    set bx2 [lindex [dict get [lindex $fingers end] bbox] 2]

    # Rails: drains below (oa nearer, ob further), gates above (ina nearer, inb further).
    set rail [dict create X1,D [expr {$by1 - 0.6}] X2,D [expr {$by1 - 1.4}] \
                          X1,G [expr {$by2 + 0.6}] X2,G [expr {$by2 + 1.4}]]
    set ring [list [expr {$bx1 - 1.6}] [expr {$by1 - 2.8}] [expr {$bx2 + 1.6}] [expr {$by2 + 2.8}]]
    lassign $ring rx1 ry1 rx2 ry2
    tapring ntap {*}$ring
    set xl [expr {$rx1 - 1.5}]
    foreach key {X1,D X2,D X1,G X2,G} {
        set y [dict get $rail $key]
        rect m2 $xl [expr {$y - 0.15}] [expr {$bx2 - 0.5}] [expr {$y + 0.15}]
    }

    # Stubs: each terminal to its rail (metal1 + via1) or, for vdd, to the ring's metal1.
    foreach {who f} $fingers {
        foreach {term yend} [list S [expr {$ry1 + 0.3}] D [expr {$ry1 + 0.3}] G [expr {$ry2 - 0.3}]] {
            lassign [lindex [dict get $f $term] 0] a b c d
            set x [expr {($a + $c) / 2}]
            if {$who ne "dummy" && $term ne "S"} {
                set yend [dict get $rail $who,$term]
                via m1 m2 $x $yend
            }
            if {$term eq "G"} {
                rect m1 [expr {$x - 0.15}] $b [expr {$x + 0.15}] $yend
            } else {
                rect m1 [expr {$x - 0.15}] $yend [expr {$x + 0.15}] $d
            }
        }
    }

    foreach {net key} {oa X1,D ob X2,D ina X1,G inb X2,G} { conn $net m2 $xl [dict get $rail $key] }
    conn vdd m1 [expr {$rx1 + 0.3}] 0
}
