# Layout patch (tuvk layout -patch): a metal2 strap from Rf's bottom end (csa_out) straight up to
# its top end (in), both already landed on metal2 by their via stacks: csa_out shorted to in.
load fasttia_tia
lassign [dict get $::fasttia_tia::rends bot] x yb
lassign [dict get $::fasttia_tia::rends top] - yt
::tuvk::lay::rect m2 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $yt
