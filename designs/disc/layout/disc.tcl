# disc: the block's top cell (subckt disc). Children stacked bottom up: the trim register
# (disc_reg), the DAC (disc_dac), the comparator (disc_cmp), the bias (disc_bias), each routed by
# layout/disc_lib.tcl: rows of devices, metal2 tracks beside each row, a metal3 column per net on the
# right. Every net of the top subckt has one column x shared by all children (0.9 um apart, right of
# the widest row); this cell draws each such column as one metal3 line through the children that
# use the net, and labels the pins at their lines' lower ends.
source [file join $::tuvk::lay::layoutdir disc_lib.tcl]
namespace eval ::disc_top {
    namespace path {::tuvk::lay ::disclay}
    begin disc

    set tsub [dict get $::tuvk::lay::ckts disc]
    set gnets [dict get $tsub pins]
    dict for {iname inst} [dict get $tsub insts] {
        foreach n [dict get $inst nodes] { if {$n ni $gnets} { lappend gnets $n } }
    }
    # the widest row (the DAC's units, eight of w/l 0.8/8) and three taps) ends short of 86 um
    set ::disclay::gx0 88.0
    # vdd and vss last, 1.6 um wide lines 1.5 um clear of the others (the block's 160 uA)
    set gnets [concat [lsearch -all -inline -not -regexp $gnets {^(vdd|vss)$}] vdd vss]
    set x $::disclay::gx0
    foreach n $gnets {
        if {$n eq "vdd"} { set x [expr {$x + 1.5}] }
        dict set ::disclay::gcols $n $x
        set x [expr {$x + ($n in {vdd vss} ? 2.6 : $::disclay::pitch)}]
    }
    set ::disclay::lx0 [expr {$x + 1.0}]

    set y 0.0
    set span [dict create]
    foreach {child inst} {disc_reg Xreg disc_dac Xdac disc_cmp Xcmp disc_bias Xbias} {
        place $child $inst 0 $y
        lassign [set ::${child}::bbox] - by1 - by2
        set y1 [expr {$y + $by1}]; set y2 [expr {$y + $by2}]
        foreach n [dict values [portmap disc $inst]] {
            if {[dict exists $span $n]} {
                lassign [dict get $span $n] a b
                dict set span $n [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
            } else {
                dict set span $n [list $y1 $y2]
            }
        }
        set y [expr {$y2 + 2.0}]
    }
    dict for {n yy} $span {
        lassign $yy a b
        set cx [dict get $::disclay::gcols $n]
        set hw [expr {$n in {vdd vss} ? 0.8 : 0.15}]
        rect m3 [expr {$cx - $hw}] $a [expr {$cx + $hw}] $b
        if {$n in [dict get $tsub pins]} {
            pin $n m3 [expr {$cx - 0.15}] $a [expr {$cx + 0.15}] [expr {$a + 0.6}]
        }
    }
}
