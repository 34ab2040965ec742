# scbase_nor: the clock generator's two-input NOR (subckt scbase_nor), two columns of scbase_clk's
# rows: XNA under XPA (input a), XNB under XPB (input b). XPA's drain and XPB's source (pm) joined
# by a metal3 jog above the ntap row's devices; XPB's drain linked down to XNB's; XNA's drain (y)
# leaves at the bottom beside XNB's for the parent's channel to join (conn ya).
namespace eval ::scbase_nor {
    namespace path ::tuvk::lay
    begin scbase_nor
    lassign [::scbase_clk::column XNA XPA 0.0] na pa
    lassign [::scbase_clk::column XNB XPB $::scbase_clk::pitch] nb pb
    ::scbase_clk::link $na $pa G
    ::scbase_clk::link $nb $pb G
    ::scbase_clk::link $nb $pb D
    lassign [term $pa D top] x1 y1
    lassign [term $pb S top] x2 y2
    rect m3 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    conn a m3 {*}[term $na G bottom]
    conn b m3 {*}[term $nb G bottom]
    conn y m3 {*}[term $nb D bottom]
    conn ya m3 {*}[term $na D bottom]
    variable vdds [list [dict get $pa S]]
    variable ptop [expr {max([lindex [dict get $pa bbox] 3], [lindex [dict get $pb bbox] 3])}]
    variable width [expr {2 * $::scbase_clk::pitch}]
    variable pins {a a b b y y ya y}
}
