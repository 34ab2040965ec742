# hbtcell top: the npn13G2 from the process kit's generator (its own substrate ring round it),
# a second closed ptap guard ring 1 um outside that ring, both on vss; each terminal led out on
# metal2 (base up, collector down, emitter to the right) to a pin on the cell's edge.
namespace eval ::hbtcell {
    namespace path ::tuvk::lay
    begin hbtcell
    set q [device XQ1 0 0]
    lassign [dict get $q ring] rx1 ry1 rx2 ry2
    set g [list [expr {$rx1 - 1.6}] [expr {$ry1 - 1.6}] [expr {$rx2 + 1.6}] [expr {$ry2 + 1.6}]]
    tapring ptap {*}$g
    lassign $g gx1 gy1 gx2 gy2
    # the two rings joined on metal1 at the left, the pin on the guard ring
    rect m1 [expr {$gx1 + 0.3}] -0.2 [expr {$rx1 + 0.3}] 0.2
    pin vss m1 [expr {$gx1}] -1.0 [expr {$gx1 + 0.5}] 1.0
    # base and collector bars: metal2 over each bar (npnbar), a 0.5 um metal2 lead from its middle
    # over both rings to the pin
    foreach t {B C} net {b c} {
        lassign [npnbar $q $t] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2}]
        if {$t eq "B"} {
            rect m2 [expr {$xm - 0.25}] $y1 [expr {$xm + 0.25}] [expr {$gy2 + 0.5}]
            pin $net m2 [expr {$xm - 0.25}] [expr {$gy2}] [expr {$xm + 0.25}] [expr {$gy2 + 0.5}]
        } else {
            rect m2 [expr {$xm - 0.25}] [expr {$gy1 - 0.5}] [expr {$xm + 0.25}] $y2
            pin $net m2 [expr {$xm - 0.25}] [expr {$gy1 - 0.5}] [expr {$xm + 0.25}] [expr {$gy1}]
        }
    }
    # emitter: its metal2 plate led right over both rings
    lassign [dict get $q E] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    rect m2 $x2 [expr {$ym - 0.25}] [expr {$gx2 + 0.5}] [expr {$ym + 0.25}]
    pin e m2 $gx2 [expr {$ym - 0.25}] [expr {$gx2 + 0.5}] [expr {$ym + 0.25}]
}
