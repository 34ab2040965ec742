# disc_cmp: the comparator (subckt disc_cmp), routed by disc_lib.tcl. Row 0 holds the input pair
# XM1 (A) / XM2 (B) as single fingers in common centroid, A B B A B A A B (both centroids at the
# row's centre; the pair sets the block's offset) inside a closed ptap guard ring (design.tcl
# guarded), then the stage-2 and OTA pairs; the load resistors, the tails, the OTA's output devices
# with the inverters, and the OTA's mirrors follow in rows above, each row ordered so that the fast
# nets (the OTA output c3, the inverters' c4 and hit) are joined at the rows' left ends (extracted
# delay at 3 fC 5.6 -> 4.4 ns at tt, and at ss the 3 fC pulse is no longer missed).
namespace eval ::disc_cmp {
    namespace path {::tuvk::lay ::disclay}
    begin disc_cmp
    set pm [portmap disc Xcmp]
    set cols [dict create]
    dict for {p n} $pm { dict set cols $p [dict get $::disclay::gcols $n] }
    set pair {}
    set ia 0; set ib 0
    foreach s {A B B A B A A B} {
        if {$s eq "A"} { lappend pair [list XM1 XM1_r$ia]; incr ia } else { lappend pair [list XM2 XM2_r$ib]; incr ib }
    }
    set rowlist [list \
        [list n [concat $pair {XM3 XM4 XM5 XM6}]] \
        [list r {XRL1 XRL2 XRL3 XRL4}] \
        [list n {XMT1 XMT2}] \
        [list n {XNO XI1N XI2N XNA XMT3}] \
        [list p {XPO XI1P XI2P XPB XPA1 XPA2}]]
    set res [rows $rowlist -x0 1.0 -cols $cols -lx0 $::disclay::lx0 -ring {0 8}]
    variable bbox [dict get $res bbox]
    variable span [dict get $res span]
}
