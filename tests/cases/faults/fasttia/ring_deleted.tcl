# Layout patch (tuvk layout -patch): the tap diffusion and contacts of XQ1's guard ring (0.6 um wide
# sides of the ring box g1) erased from fasttia_tia, its metal1 left.
load fasttia_tia
lassign $::fasttia_tia::g1 x1 y1 x2 y2
foreach r [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
               [list $x1 $y1 [expr {$x1 + 0.6}] $y2] [list [expr {$x2 - 0.6}] $y1 $x2 $y2]] {
    ::tuvk::lay::unrect hvpsd,hvpsc {*}$r
}
