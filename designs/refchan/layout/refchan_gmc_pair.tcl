# refchan_gmc_pair: the transconductor's matched input pair XMA1 (A) / XMA2 (B) of subckt
# refchan_gmc in 2-D common centroid: two rows of single-finger slots, row 0 A B B A .. and
# row 1 its mirror B A A B .., so both devices share one centroid in x and y, with a tied-off
# dummy (all terminals to vdd) at each end of each row; one n-well, closed ntap ring to vdd.
# Finger size from the netlist (w/ng of each device); each device needs an even number of
# fingers (ng*m), half in each row.
#
# Below each row run its source/drain rails (metal2: tail, da for A's drains, g for B's), above
# it its gate rails (out for A, vref for B). Each net's rails are joined by a metal3 line left of
# the ring, which continues down to the cell's bottom edge (y = 0, the conn point for the parent);
# vdd is taken from the ring's bottom side down to y = 0. g is refchan_gmc's high-impedance node:
# its line is the outermost (x = 0.5, 1.5 um clear of the next), its rails are the lowest of each
# row with wider gaps to the da rail above and the vref rail below, and every rail ends at the
# last slot that uses it.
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
    # rail (above), 0.8 um pitch, g 1.3 um under da.
    set below {tail 0 da 0.8 g 2.1}
    set above {out 0 vref 0.8}
    set dnet {A da B g}
    set gnet {A out B vref}

    # Learn one slot's geometry, then place all.
    set t [device XMA1 0 0 -name trial nf 1 m 1 topc 1 botc 0]
    lassign [dict get $t bbox] bx1 by1 bx2 by2
    set cutb [lindex [dict get $t S] 0 1]
    set gtop [lindex [dict get $t G] 0 3]
    select cell trial; delete
    set pitch [expr {$bx2 - $bx1 - 2 * 0.62 + 1.0}]
    set r0 [expr {$cutb - 0.6 - 2.1}]             ;# lowest below-rail centre, from the slot origin
    set r1 [expr {$gtop + 0.6}]                    ;# lowest gate-rail centre
    set rowh [expr {($r1 + 0.8) - $r0 + 1.3}]      ;# one row with its rails (g 1 um clear of vref below)

    # join lines left of the ring: g outermost, then the others at 1 um pitch
    set lines [dict create g 0.5 tail 2.0 da 3.0 out 4.0 vref 5.0]
    set lx1 [expr {6.0 + 0.62}]                   ;# ring's left edge (its n-well 0.62 further out)
    set x0 [expr {$lx1 + 0.62 - $bx1 + 1.0}]
    set y0 [expr {1.0 + 1.0 - $r0}]
    set nslots [llength [lindex $rows 0]]
    set xr [expr {$x0 + ($nslots - 1) * $pitch + $bx2 - 0.62 + 1.0}]   ;# right end of the slots
    variable ring [list $lx1 1.0 [expr {$xr + 0.9}] [expr {$y0 + $rowh + $r1 + 0.8 + 1.25}]]
    lassign $ring rx1 ry1 rx2 ry2
    set rails [dict create]   ;# net -> {y xmax} per row: xmax the last via on the rail
    for {set r 0} {$r < 2} {incr r} {
        set y [expr {$y0 + $r * $rowh}]
        foreach {net d} $below { dict set rails $net $r [list [expr {$y + $r0 + 2.1 - $d}] 0] }
        foreach {net d} $above { dict set rails $net $r [list [expr {$y + $r1 + $d}] 0] }
        set s 0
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
            foreach {c net cend} [list $sx tail $sb $dx [dict get $dnet $who] $db] {
                lassign [dict get $rails $net $r] ry xm
                rect m1 [expr {$c - 0.13}] [expr {$ry - 0.25}] [expr {$c + 0.13}] [expr {$cend + 0.01}]
                via m1 m2 $c $ry
                dict set rails $net $r [list $ry [expr {max($xm, $c)}]]
            }
            set net [dict get $gnet $who]
            lassign [dict get $rails $net $r] ry xm
            rect m1 [expr {$gx - 0.15}] $gb [expr {$gx + 0.15}] [expr {$ry + 0.25}]
            via m1 m2 $gx $ry
            dict set rails $net $r [list $ry [expr {max($xm, $gx)}]]
            incr s
        }
    }
    # ring round both rows (the dummies' metal1 ties reach its sides)
    tapring ntap {*}$ring
    # rails out to their join lines left of the ring; the lines run down to the bottom edge
    dict for {net rs} $rails {
        set lx [dict get $lines $net]
        set ys {}
        dict for {r yx} $rs {
            lassign $yx y xm
            rect m2 [expr {$lx - 0.25}] [expr {$y - 0.15}] [expr {$xm + 0.25}] [expr {$y + 0.15}]
            via m2 m3 $lx $y
            lappend ys $y
        }
        rect m3 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] [tcl::mathfunc::max {*}$ys]
        conn $net m3 $lx 0
    }
    set v [ringvia $ring bottom [expr {($rx1 + $rx2) / 2}]]
    rect m3 [expr {[lindex $v 0] - 0.15}] 0 [expr {[lindex $v 0] + 0.15}] [lindex $v 1]
    conn vdd m3 [lindex $v 0] 0
    variable bbox [list 0 0 [expr {$rx2 + 0.62}] [expr {$ry2 + 0.62}]]
}
