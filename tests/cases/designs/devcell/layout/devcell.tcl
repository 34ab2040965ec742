# devcell top: the CSA block above the matched pair; every pin is a metal2 stub to the
# left edge, labelled here in the top cell only.
namespace eval ::devcell {
    namespace path ::tuvk::lay
    begin devcell
    place devcell_csa Xcsa 0 0
    place devcell_pair Xpair 0 -20

    set edge -6.0
    foreach {inst nets} {Xcsa {inp out vss} Xpair {ina inb oa ob vdd}} {
        foreach net $nets {
            lassign [at $inst $net] layer x y
            if {$layer eq "m1"} { via m1 m2 $x $y }
            pin $net m2 $edge [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        }
    }
}
