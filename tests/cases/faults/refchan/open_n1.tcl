# Layout patch (tuvk layout -patch): 0.6 um of the n1 track (metal4, 0.9 um wide) erased halfway
# between the drops of XM1's drain (p1) and XM2's source (p2), leaving the two devices on
# separate nets.
load refchan_csa
set x [expr {([lindex $::refchan_csa::p1 0] + [lindex $::refchan_csa::p2 0]) / 2}]
set y [dict get $::refchan_csa::tracks n1]
::tuvk::lay::unrect m4 [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
