# scbase_inv: the clock generator's inverter (subckt scbase_inv), one column of scbase_clk's rows:
# XN over the ptap row, XP over the ntap row (scbase_clk::column; the rings are the parent's).
# Gates and drains joined by metal3 links across the ring gap; a and y leave at the bottom (conn
# points on XN's spines) for the parent's channel; XN's source runs down into the ptap ring, XP's
# (vdd) up to the ntap ring (drawn by the parent from vdds).
namespace eval ::scbase_inv {
    namespace path ::tuvk::lay
    begin scbase_inv
    lassign [::scbase_clk::column XN XP 0.0] n p
    ::scbase_clk::link $n $p G
    ::scbase_clk::link $n $p D
    conn a m3 {*}[term $n G bottom]
    conn y m3 {*}[term $n D bottom]
    variable vdds [list [dict get $p S]]
    variable ptop [lindex [dict get $p bbox] 3]
    variable width $::scbase_clk::pitch
    variable pins {a a y y}
}
