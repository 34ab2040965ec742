# Layout patch (tuvk layout -patch): 0.6 um of the n1 track (metal4, 0.9 um wide) erased halfway
# between XQ1's collector lead (p1) and XM2's source drop (p2), leaving the two devices on separate nets.
load fasttia_tia
set x [expr {([lindex $::fasttia_tia::p1 0] + [lindex $::fasttia_tia::p2 0]) / 2}]
set y [dict get $::fasttia_tia::tracks n1]
::tuvk::lay::unrect m4 [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
