# disc_reg: the trim register (subckt disc_reg): the row of the two strobe inverters at the bottom,
# the six latches (disc_bit) stacked above, bit 0 lowest. wr, rd, vdd and vss lie on the block's
# columns, wrb and rdb on two columns of this cell that run through the whole stack; each bit's
# d, q, b and bb leave on metal4 to the block's column of d<k>, q<k>, b<k>, bb<k>.
namespace eval ::disc_reg {
    namespace path {::tuvk::lay ::disclay}
    begin disc_reg
    variable shared [dict create]
    foreach n {wr rd vdd vss} { dict set shared $n [dict get $::disclay::gcols $n] }
    dict set shared wrb $::disclay::lx0
    dict set shared rdb [expr {$::disclay::lx0 + $::disclay::pitch}]
    variable bitlx [expr {$::disclay::lx0 + 2 * $::disclay::pitch}]
    set res [rows {{n {XWN XDN}} {p {XWP XDP}}} -x0 1.0 -cols $shared -lx0 $bitlx]
    # span: net -> {lowest highest} height where a block-level net is joined in this cell
    variable span [dict get $res span]
    proc widen {net y1 y2} {
        variable span
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            set y1 [expr {min($a, $y1)}]; set y2 [expr {max($b, $y2)}]
        }
        dict set span $net [list $y1 $y2]
    }
    lassign [dict get $res bbox] - - - y
    set ylo [lindex [dict get $res tracks wrb] 0]
    set y [expr {$y + 1.5}]
    for {set k 0} {$k < 6} {incr k} {
        place disc_bit Xb$k 0 $y
        set pm [portmap disc_reg Xb$k]
        dict for {net ey} $::disc_bit::exits {
            set cx [dict get $::disc_bit::cols $net]
            set gn [dict get $pm $net]
            set gx [dict get $::disclay::gcols $gn]
            set yy [expr {$y + $ey}]
            rect m4 [expr {$gx - 0.25}] [expr {$yy - 0.15}] [expr {$cx + 0.25}] [expr {$yy + 0.15}]
            via m3 m4 $gx $yy
            conn $gn m3 $gx $yy
            widen $gn $yy $yy
        }
        foreach n {wr rd vdd vss wrb rdb} {
            if {[dict exists $::disc_bit::span $n]} {
                lassign [dict get $::disc_bit::span $n] a b
                widen $n [expr {$y + $a}] [expr {$y + $b}]
            }
        }
        lassign $::disc_bit::bbox - - - by2
        set y [expr {$y + $by2 + 1.5}]
    }
    foreach n {wrb rdb} {
        set cx [dict get $shared $n]
        rect m3 [expr {$cx - 0.15}] $ylo [expr {$cx + 0.15}] [expr {$y - 1.5}]
    }
    variable bbox [list 0 0 [lindex [dict get $res bbox] 2] [expr {$y - 1.5}]]
}
