# disc: the block's top cell (subckt disc). Children stacked bottom up: the trim register
# (disc_reg), the DAC (disc_dac), the comparator (disc_cmp), the bias (disc_bias), each routed by
# layout/disc_lib.tcl: rows of devices, metal2 tracks beside each row, a metal3 column per net on the
# right. Every net of the top subckt has one column x shared by all children (0.9 um apart, right of
# the widest row; the comparator's input and first-stage nets over its input row); this cell draws
# each such column as one metal3 line between the lowest and highest point where a child joins it,
# and labels the pins at their lines' lower ends.
source [file join $::tuvk::lay::layoutdir disc_lib.tcl]
namespace eval ::disc_top {
    namespace path {::tuvk::lay ::disclay}
    begin disc

    set tsub [dict get $::tuvk::lay::ckts disc]
    # the widest row (the DAC's units, eight of w/l 0.8/8) and three taps) ends short of 86 um
    set ::disclay::gx0 88.0
    # the inner nets in this order: o1 and o2 (the comparator's fast differential node pair) six
    # static register lines apart, not side by side (their lines coupled 44 fF when adjacent); vdd
    # and vss last, 1.6 um wide lines 1.5 um clear of the others (the block's 190 uA)
    set pins [dict get $tsub pins]
    set gnets [concat [lsearch -all -inline -not -regexp $pins {^(vdd|vss)$}] nbd o1 b0 b1 b2 b3 b4 b5 o2 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss]
    dict for {iname inst} [dict get $tsub insts] {
        foreach n [dict get $inst nodes] { if {$n ni $gnets} { error "disc layout: net $n of the top cell has no column" } }
    }
    set x $::disclay::gx0
    foreach n $gnets {
        if {$n eq "vdd"} { set x [expr {$x + 1.5}] }
        dict set ::disclay::gcols $n $x
        set x [expr {$x + ($n in {vdd vss} ? 2.6 : $::disclay::pitch)}]
    }
    set ::disclay::lx0 [expr {$x + 1.0}]
    # in, o1, vref, o2 (the comparator's input and first stage, joined to the DAC's cascodes at the
    # left end of its switch row) on columns over the comparator's input pair (disc_cmp.tcl: its
    # tracks of in and vref above the pair, of o1 and o2 below it, span x = 3.4 .. 22.2), so their
    # tracks stay a few um long: a track run out to the right-hand columns put 30 fF on o1
    # (o1-o2 coupling) and 28 fF on in
    foreach n {in o1 vref o2} x {13.2 8.0 12.0 10.0} { dict set ::disclay::gcols $n $x }

    set y 0.0
    set span [dict create]
    foreach {child inst} {disc_reg Xreg disc_dac Xdac disc_cmp Xcmp disc_bias Xbias} {
        place $child $inst 0 $y
        lassign [set ::${child}::bbox] - by1 - by2
        # each net's line runs between the lowest and the highest point where a child joins it
        dict for {p n} [portmap disc $inst] {
            if {![dict exists [set ::${child}::span] $p]} continue
            lassign [dict get [set ::${child}::span] $p] c1 c2
            set y1 [expr {$y + $c1}]; set y2 [expr {$y + $c2}]
            if {[dict exists $span $n]} {
                lassign [dict get $span $n] a b
                dict set span $n [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
            } else {
                dict set span $n [list $y1 $y2]
            }
        }
        set y [expr {$y + $by2 + 2.0}]
    }
    dict for {n yy} $span {
        lassign $yy a b
        set cx [dict get $::disclay::gcols $n]
        set hw [expr {$n in {vdd vss} ? 0.8 : 0.15}]
        set a [expr {$a - 0.25}]; set b [expr {$b + 0.25}]
        rect m3 [expr {$cx - $hw}] $a [expr {$cx + $hw}] $b
        if {$n in [dict get $tsub pins]} {
            pin $n m3 [expr {$cx - 0.15}] $a [expr {$cx + 0.15}] [expr {$a + 0.6}]
        }
    }
}
