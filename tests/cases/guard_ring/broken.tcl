# Layout patch (tuvk layout -patch): a 1 um gap cut through the tap diffusion of the guard
# ring's left side in devcell_csa (metal1 kept, so it is still grounded). The guard-ring rule
# must FAIL on this copy: the ring is not closed.
load devcell_csa
lassign $::devcell_csa::ring x1 y1 x2 y2
::tuvk::lay::unrect hvpsd,hvpsc [expr {$x1 - 0.1}] -0.5 [expr {$x1 + 0.7}] 0.5
