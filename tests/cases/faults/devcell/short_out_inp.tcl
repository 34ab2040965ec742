# Fault (layout patch): the CSA output shorted to its input with a metal3 strap between the
# inp and out pin stubs at the left edge of the top cell. KLayout LVS must report a mismatch.
lassign [::tuvk::lay::at Xcsa inp] - xi yi
lassign [::tuvk::lay::at Xcsa out] - xo yo
set x [expr {$::devcell::edge + 0.4}]
::tuvk::lay::via m2 m3 $x $yi
::tuvk::lay::via m2 m3 $x $yo
::tuvk::lay::rect m3 [expr {$x - 0.25}] $yo [expr {$x + 0.25}] $yi
