# Fault (layout patch): the output bus of devcell_csa cut between Rf and Cf, leaving Cf's
# bottom plate off the out net. LVS must report a mismatch.
load devcell_csa
set x [expr {($::devcell_csa::rx + $::devcell_csa::cx) / 2}]
::tuvk::lay::unrect m2 [expr {$x - 0.3}] [expr {$::devcell_csa::yout - 0.3}] [expr {$x + 0.3}] [expr {$::devcell_csa::yout + 0.3}]
