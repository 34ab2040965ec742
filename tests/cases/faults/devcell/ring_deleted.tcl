# Layout patch (tuvk layout -patch): the guard ring's tap diffusion and contacts removed from
# devcell_csa, its metal1 left. The guard-ring rule must FAIL on this copy.
load devcell_csa
lassign $::devcell_csa::ring x1 y1 x2 y2
foreach r [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
               [list $x1 $y1 [expr {$x1 + 0.6}] $y2] [list [expr {$x2 - 0.6}] $y1 $x2 $y2]] {
    ::tuvk::lay::unrect hvpsd,hvpsc {*}$r
}
