# scbase_sc_res: the switched-capacitor stage's three long rppd (subckt scbase_sc: XRPR 118 um,
# XRRs 100 um, XRR 118 um: no room for them upright in a 150 um cell), turned flat and stacked
# 1.3 um apart; the top cell places this strip under its channel of metal4 tracks, above refchan's
# strip (poly under the tracks). The parent gives in `spec`, per resistor, its row, which end is
# anchored at which x (l or r: the via of that end), and ret: the x where a metal2 line along the
# row brings the left end back to a via2 (the parent's riser into the stage), or "" for none. The
# right ends end in a via2. Conn points: <inst>.l (metal2 return's via2, or the left via when no
# return) and <inst>.r.
namespace eval ::scbase_sc_res {
    namespace path ::tuvk::lay
    begin scbase_sc_res scbase_sc

    variable spec        ;# inst -> {row l|r x ret} (set by the parent)
    variable pitch 1.3
    variable ends [dict create]
    dict for {inst s} $spec {
        lassign $s row side ax ret
        set y [expr {0.7 + $pitch * $row}]
        # (a trial at 0 0 for the heads: resends puts its vias 0.3 um outside them)
        set r [device $inst 0 0 -orient 90]
        lassign [dict get $r heads] h1 h2
        set off [expr {$side eq "l" ? [lindex $h1 0] - 0.3 : [lindex $h2 2] + 0.3}]
        set yo [expr {([lindex $h1 1] + [lindex $h1 3]) / 2}]
        select cell $inst; delete
        set r [device $inst [expr {$ax - $off}] [expr {$y - $yo}] -orient 90]
        set e [resends $r]
        lassign [dict get $e bot] lx ly
        lassign [dict get $e top] rx ry
        if {$ret ne ""} {
            if {$ret > $rx - 1.0} { error "scbase_sc_res: $inst's return ($ret) reaches its right end ($rx)" }
            rect m2 [expr {$lx - 0.15}] [expr {$ly - 0.15}] [expr {$ret + 0.15}] [expr {$ly + 0.15}]
            set lx $ret
        }
        via m2 m3 $lx $ly
        via m2 m3 $rx $ry
        conn $inst.l m3 $lx $ly
        conn $inst.r m3 $rx $ry
        dict set ends $inst.l [list $lx $ly]
        dict set ends $inst.r [list $rx $ry]
    }
    variable bbox [list 0 0 [tcl::mathfunc::max {*}[lmap {k v} $ends {expr {[lindex $v 0] + 0.5}}]] \
                       [expr {0.7 + $pitch * ([dict size $spec] - 1) + 0.7}]]
}
