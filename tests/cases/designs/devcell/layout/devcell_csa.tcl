# devcell_csa: input device X1 inside a closed ptap guard ring, feedback Rf (X2) and
# Cf (X3); the input net inp runs on metal2 under a grounded metal3 cover with
# grounded metal2 guards beside it. Sizes come from the netlist (subckt devcell_csa).
namespace eval ::devcell_csa {
    namespace path ::tuvk::lay
    begin devcell_csa

    # Input device at the origin, one gate bar on top; ring 1 um clear of its box.
    set m [device X1 0 0 conn_gates 1 botc 0]
    lassign [dict get $m bbox] mx1 my1 mx2 my2
    set ring [list [expr {$mx1 - 1.6}] [expr {$my1 - 1.6}] [expr {$mx2 + 1.6}] [expr {$my2 + 1.6}]]
    lassign $ring rx1 ry1 rx2 ry2
    tapring ptap {*}$ring

    # Source to the ring: a metal1 strap straight down.
    lassign [lindex [dict get $m S] 0] sx1 sy1 sx2 sy2
    set sx [expr {($sx1 + $sx2) / 2}]
    rect m1 [expr {$sx - 0.15}] [expr {$ry1 + 0.3}] [expr {$sx + 0.15}] [expr {$sy1 + 0.2}]

    # Drains: metal1 tails below each column, via1, metal2 bar leaving the ring to the right.
    set ybar [expr {$my1 - 0.55}]
    foreach c [dict get $m D] {
        lassign $c dx1 dy1 dx2 dy2
        set dx [expr {($dx1 + $dx2) / 2}]
        rect m1 [expr {$dx - 0.15}] [expr {$ybar - 0.25}] [expr {$dx + 0.15}] [expr {$dy1 + 0.2}]
        via m1 m2 $dx $ybar
    }
    set xout [expr {$rx2 + 1.0}]
    rect m2 [expr {[lindex [dict get $m D] 0 0] - 0.1}] [expr {$ybar - 0.15}] [expr {$xout + 0.15}] [expr {$ybar + 0.15}]

    # Gate: metal1 pad on the gate bar, via1, metal2 drop up to the input bus.
    set gy [expr {[lindex [dict get $m G] 0 3] + 0.3}]
    rect m1 -0.25 [expr {$gy - 0.45}] 0.25 [expr {$gy + 0.25}]
    via m1 m2 0 $gy

    # Rf upright right of the ring, Cf right of it.
    set rx [expr {$rx2 + 3.0}]
    set r [device X2 $rx 0]
    set cx [expr {$rx + 7.5}]
    set c [device X3 $cx 0]
    lassign [dict get $c bbox] cx1 cy1 cx2 cy2

    # Heads of Rf: metal1 enclosing the contact bar by 0.06 (KLayout CntB.h1 wants 0.05;
    # the generator leaves 0.025), stretched outwards to a via1.
    lassign [dict get $r heads] hbot htop
    lassign $htop a b c2 d
    rect m1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c2 + 0.06}] [expr {$d + 0.5}]
    set yrt [expr {$d + 0.3}]
    via m1 m2 $rx $yrt
    lassign $hbot a b c2 d
    rect m1 [expr {$a - 0.06}] [expr {$b - 0.5}] [expr {$c2 + 0.06}] [expr {$d + 0.06}]
    set yrb [expr {$b - 0.3}]
    via m1 m2 $rx $yrb

    # Input bus (metal2) above everything, from the left cell edge to a stack up to Cf's top plate.
    set yin [expr {max($ry2, [lindex [dict get $r bbox] 3]) + 1.8}]
    set xl [expr {$rx1 - 1.5}]
    set xs $cx
    rect m2 $xl [expr {$yin - 0.15}] [expr {$xs + 0.15}] [expr {$yin + 0.15}]
    rect m2 -0.15 $gy 0.15 $yin
    rect m2 [expr {$rx - 0.15}] $yrt [expr {$rx + 0.15}] $yin
    via m2 m6 $xs $yin
    rect m6 [expr {$xs - 0.82}] [lindex [dict get $c top] 0 1] [expr {$xs + 0.82}] $yin

    # Output bus (metal2) below: drains, Rf bottom head, and a stack down from Cf's bottom plate.
    set yout [expr {min($ry1, $yrb) - 1.2}]
    rect m2 [expr {$xout - 0.15}] $yout [expr {$xout + 0.15}] $ybar
    rect m2 [expr {$xout - 0.15}] [expr {$yout - 0.15}] [expr {$cx + 0.15}] [expr {$yout + 0.15}]
    rect m2 [expr {$rx - 0.15}] $yout [expr {$rx + 0.15}] $yrb
    rect m5 [expr {$cx - 0.5}] $yout [expr {$cx + 0.5}] $cy1
    via m2 m5 $cx $yout

    # Shield of inp: metal2 guards 0.3 um beside the bus and the gate drop, a metal3 cover
    # over bus and guards, all tied to the ring (ground) through a via1 on its top side.
    set g 0.3 ;# guard width
    set s 0.4 ;# guard spacing to inp
    set e [expr {$xs - 1.2}]  ;# the shield stops short of the stack up to Cf
    set lo [expr {$yin - 0.15 - $s - $g}]
    set hi [expr {$yin + 0.15 + $s + $g}]
    rect m2 $xl [expr {$hi - $g}] $e $hi
    set gaps [list 0 $rx]
    set x $xl
    foreach gx $gaps {
        rect m2 $x $lo [expr {$gx - 0.15 - $s}] [expr {$lo + $g}]
        set x [expr {$gx + 0.15 + $s}]
    }
    rect m2 $x $lo $e [expr {$lo + $g}]
    foreach side {-1 1} {
        set gx [expr {$side * (0.15 + $s + $g / 2)}]
        rect m2 [expr {$gx - $g / 2}] [expr {$ry2 - 0.3}] [expr {$gx + $g / 2}] [expr {$lo + $g}]
        via m1 m2 $gx [expr {$ry2 - 0.3}]
    }
    rect m3 $xl $lo $e $hi
    rect m3 [expr {-0.15 - $s - $g}] [expr {$ry2 - 0.3}] [expr {0.15 + $s + $g}] $hi
    foreach x [list [expr {$xl + 0.3}] [expr {$e - 0.3}]] {
        via m2 m3 $x [expr {$lo + $g / 2}]
        via m2 m3 $x [expr {$hi - $g / 2}]
    }

    conn inp m2 $xl $yin
    conn out m2 [expr {$xout - 0.15}] $yout
    conn vss m1 [expr {$rx1 + 0.3}] 0
}
