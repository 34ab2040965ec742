# refchan_gmc_pair: the transconductor's matched input pair XMA1 (A) / XMA2 (B) of subckt
# refchan_gmc in 2-D common centroid: two rows of single-finger slots, row 0 A B B A .. and
# row 1 its mirror B A A B .., so both devices share one centroid in x and y, with a tied-off
# dummy (all terminals to vdd) at each end of each row; one n-well, closed ntap ring to vdd.
# Finger size from the netlist (w/ng of each device); each device needs an even number of
# fingers (ng*m), half in each row.
#
# Below each row run its source/drain rails (tail, a grounded guard, da for A's drains: metal2;
# g for B's: metal4), above it its gate rails (out for A, vref for B, metal2). Each net's rails
# are joined by a metal3 line left of the ring, which continues down to the cell's bottom edge
# (y = 0, the conn point for the parent; vss, the guard's, is one too: the parent grounds it);
# vdd is taken from the ring's bottom side down to y = 0. g is refchan_gmc's high-impedance node:
# its line is the outermost (x = 0.5, 1.9 um clear of the next), its rails are the lowest of each
# row with wider gaps to the da rail above and the vref rail below, on metal4, away from the
# n-well and the substrate, and every rail ends at the last slot that uses it.
# da is the mirror node, whose coupling to vdd, tail (and s6 in the parent) costs PSRR: its line
# lies between the vss line and vref's; the guard rail keeps it from tail; under its rail a metal1
# shield (vss, tied up to the guard) and beside its drain columns metal1 collars (the outer one
# along the whole contact column) keep it from the n-well.
namespace eval ::refchan_gmc_pair {
    namespace path ::tuvk::lay
    begin refchan_gmc_pair refchan_gmc

    variable devs {A XMA1 B XMA2}
    set n {}
    foreach {k dev} $devs {
        set p [params $dev]
        lappend n [expr {int([getdef $p ng 1]) * int([getdef $p m 1])}]
    }
    if {[lindex $n 0] != [lindex $n 1] || [lindex $n 0] % 2} {
        error "refchan_gmc_pair: XMA1 and XMA2 need the same even finger count (ng*m), got $n"
    }
    set half [expr {[lindex $n 0] / 2}]
    # row 0: A B B A A B B A ... (half A and half B per row), row 1: the same with A and B swapped
    set row0 {}
    for {set i 0} {$i < 2 * $half} {incr i} { lappend row0 [expr {$i % 4 in {0 3} ? "A" : "B"}] }
    set row1 [lmap s $row0 {expr {$s eq "A" ? "B" : "A"}}]
    set rows [list [concat D $row0 D] [concat D $row1 D]]

    # Rails: net -> depth below the row's top S/D rail (below) / height above the lowest gate
    # rail (above), 0.8 um pitch; below, a grounded guard (vss) between tail and da at 0.65 um
    # pitch, g 1.3 um under da.
    set below {tail 0 vss 0.65 da 1.3 g 2.6}
    set above {out 0 vref 0.8}
    set dnet {A da B g}
    # rail metal: g's on metal4, farther from the n-well and the substrate than metal2
    set rlay {tail m2 vss m2 da m2 g m4 out m2 vref m2}
    set gnet {A out B vref}

    # Learn one slot's geometry, then place all.
    set t [device XMA1 0 0 -name trial nf 1 m 1 topc 1 botc 0]
    lassign [dict get $t bbox] bx1 by1 bx2 by2
    set cutb [lindex [dict get $t S] 0 1]
    set gtop [lindex [dict get $t G] 0 3]
    select cell trial; delete
    set pitch [expr {$bx2 - $bx1 - 2 * 0.62 + 1.0}]
    set dmax [tcl::mathfunc::max {*}[dict values $below]]
    set r0 [expr {$cutb - 0.6 - $dmax}]           ;# lowest below-rail centre, from the slot origin
    set r1 [expr {$gtop + 0.6}]                    ;# lowest gate-rail centre
    set rowh [expr {($r1 + 0.8) - $r0 + 1.3}]      ;# one row with its rails (g 1 um clear of vref below)

    # join lines left of the ring: g outermost, then tail and out at 1 um pitch, then vss, da and
    # vref at 0.8 um (da between two quiet lines: the grounded one and the DC reference)
    set lines [dict create g 0.5 tail 2.4 out 3.4 vss 4.2 da 5.0 vref 5.8]
    set lx1 [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $lines]]] + 1.0 + 0.62}]   ;# ring's left edge (its n-well 0.62 further out)
    set x0 [expr {$lx1 + 0.62 - $bx1 + 1.0}]
    set y0 [expr {1.0 + 1.0 - $r0}]
    set nslots [llength [lindex $rows 0]]
    set xr [expr {$x0 + ($nslots - 1) * $pitch + $bx2 - 0.62 + 1.0}]   ;# right end of the slots
    variable ring [list $lx1 1.0 [expr {$xr + 0.9}] [expr {$y0 + $rowh + $r1 + 0.8 + 1.25}]]
    lassign $ring rx1 ry1 rx2 ry2
    set rails [dict create]   ;# net -> {y xmax} per row: xmax the last via on the rail
    for {set r 0} {$r < 2} {incr r} {
        set y [expr {$y0 + $r * $rowh}]
        foreach {net d} $below { dict set rails $net $r [list [expr {$y + $r0 + $dmax - $d}] 0] }
        foreach {net d} $above { dict set rails $net $r [list [expr {$y + $r1 + $d}] 0] }
        set s 0
        set cross {}   ;# drain columns (metal1) that run down through the da rail's level
        foreach who [lindex $rows $r] {
            set x [expr {$x0 + $s * $pitch}]
            set dev [expr {$who eq "B" ? "XMA2" : "XMA1"}]
            set name [expr {$who eq "D" ? "dummy_${r}_$s" : "${dev}_${r}_$s"}]
            set f [device $dev $x $y -name $name nf 1 m 1 topc 1 botc 0]
            lassign [lindex [dict get $f S] 0] sa sb sc sd
            lassign [lindex [dict get $f D] 0] da db dc dd
            lassign [lindex [dict get $f G] 0] ga gb gc gd
            set sx [expr {($sa + $sc) / 2}]; set dx [expr {($da + $dc) / 2}]; set gx [expr {($ga + $gc) / 2}]
            if {$who eq "D"} {
                # dummy: source, drain and gate joined in metal1 and tied to the ring (vdd)
                set yb [expr {$sb - 0.6}]
                rect m1 [expr {min($sx, $dx) - 0.15}] [expr {$yb - 0.15}] [expr {max($sx, $dx) + 0.15}] [expr {$yb + 0.15}]
                foreach c [list $sx $dx] { rect m1 [expr {$c - 0.13}] [expr {$yb - 0.15}] [expr {$c + 0.13}] [expr {$sb + 0.01}] }
                set side [expr {$s == 0 ? $rx1 + 0.3 : $rx2 - 0.3}]
                set out [expr {$s == 0 ? min($sx, $dx) : max($sx, $dx)}]
                rect m1 [expr {min($out, $side)}] [expr {$yb - 0.15}] [expr {max($out, $side)}] [expr {$yb + 0.15}]
                rect m1 [expr {min($ga, $side)}] $gb [expr {max($gc, $side)}] $gd
                incr s
                continue
            }
            # source and drain columns down to their rails, gate up to its rail
            lappend cross [list $dx $who $db $dd]
            foreach {c net cend} [list $sx tail $sb $dx [dict get $dnet $who] $db] {
                lassign [dict get $rails $net $r] ry xm
                rect m1 [expr {$c - 0.13}] [expr {$ry - 0.25}] [expr {$c + 0.13}] [expr {$cend + 0.01}]
                via m1 [dict get $rlay $net] $c $ry
                dict set rails $net $r [list $ry [expr {max($xm, $c)}]]
            }
            set net [dict get $gnet $who]
            lassign [dict get $rails $net $r] ry xm
            rect m1 [expr {$gx - 0.15}] $gb [expr {$gx + 0.15}] [expr {$ry + 0.25}]
            via m1 m2 $gx $ry
            dict set rails $net $r [list $ry [expr {max($xm, $gx)}]]
            incr s
        }
        # the guard runs as far as both rails it lies between
        lassign [dict get $rails vss $r] gy
        dict set rails vss $r [list $gy [expr {min([lindex [dict get $rails tail $r] 1], [lindex [dict get $rails da $r] 1] + 0.48)}]]
        # under the da rail, from the ring to its last via, a metal1 shield (vss: via1 cuts up to the
        # guard) screens it from the n-well; it leaves 0.2 um round the drain columns that cross it
        # or end on it, and every piece between them takes its own cut
        lassign [dict get $rails da $r] dy dxm
        set a [expr {$lx1 + 0.6 + 0.2}]
        set cross [lsort -real -index 0 [lmap c $cross {expr {[lindex $c 0] <= $dxm ? $c : [continue]}}]]
        foreach hw $cross {
            lassign $hw h who db dt
            set hr [expr {$who eq "A" ? 0.45 : 0.75}]   ;# g's columns (B) 0.6 um clear
            if {$who eq "A"} {
                # da's own drain column: metal1 collars 0.2 um beside it up to its contact, the outer
                # one (the slot's edge, facing the n-well) on along the whole contact column
                rect m1 [expr {$h - 0.63}] [expr {$gy + 0.1}] [expr {$h - 0.33}] $dt
                rect m1 [expr {$h + 0.33}] [expr {$gy + 0.1}] [expr {$h + 0.63}] [expr {$db - 0.02}]
                if {$h >= $dxm} {   ;# the last one: its right collar takes a cut to the guard (run on to it)
                    rect m1 [expr {$h + 0.33}] [expr {$gy - 0.15}] [expr {$h + 0.63}] [expr {$gy + 0.15}]
                    rect v1 [expr {$h + 0.35}] [expr {$gy - 0.13}] [expr {$h + 0.61}] [expr {$gy + 0.13}]
                }
            }
            set b [expr {$h - $hr}]
            if {$b - $a >= 0.6} {
                rect m1 $a [expr {$dy - 1.0}] $b [expr {$gy + 0.15}]
                set c [expr {($a + $b) / 2}]
                rect v1 [expr {$c - 0.13}] [expr {$gy - 0.13}] [expr {$c + 0.13}] [expr {$gy + 0.13}]
            }
            set a [expr {$h + $hr}]
        }
    }
    # ring round both rows (the dummies' metal1 ties reach its sides)
    tapring ntap {*}$ring
    # rails out to their join lines left of the ring; the lines run down to the bottom edge
    dict for {net rs} $rails {
        set lxs [dict get $lines $net]
        set ys {}
        dict for {r yx} $rs {
            lassign $yx y xm
            set rl [dict get $rlay $net]
            rect $rl [expr {[tcl::mathfunc::min {*}$lxs] - 0.25}] [expr {$y - 0.15}] [expr {$xm + 0.25}] [expr {$y + 0.15}]
            foreach lx $lxs { if {$rl eq "m4"} { via m3 m4 $lx $y } else { via m2 m3 $lx $y } }
            lappend ys $y
        }
        foreach lx $lxs { rect m3 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] [tcl::mathfunc::max {*}$ys] }
        conn $net m3 [lindex $lxs 0] 0
    }
    set v [ringvia $ring bottom [expr {($rx1 + $rx2) / 2}]]
    rect m3 [expr {[lindex $v 0] - 0.15}] 0 [expr {[lindex $v 0] + 0.15}] [lindex $v 1]
    conn vdd m3 [lindex $v 0] 0
    variable bbox [list 0 0 [expr {$rx2 + 0.62}] [expr {$ry2 + 0.62}]]
}
