# scbase_clk: the non-overlapping clock generator (subckt scbase_clk: 11 inverters, 2 NORs).
#
# Standard-cell style: every gate is one or two columns (scbase_inv, scbase_nor), side by side
# at a fixed pitch, all NMOS in one row inside one closed ptap ring (vss), all PMOS in one row
# inside one ntap ring (vdd) above it; inside each gate metal3 links join the NMOS and PMOS
# gates and drains across the gap between the rings. Inputs and outputs leave the NMOS row at
# its bottom to a channel of metal4 tracks under the row (scbase_sc::channel: tracks shared by
# nets whose spans do not overlap). The four switch phases (az1, az1b, az2, az2b) run on their
# tracks to the cell's left edge (conn points: the parent takes them down, away from the hold
# capacitors), clk, vdd and vss to the right edge. The switch phases come last in the chain of
# buffers, the gates in signal order so that the tracks stay short.
namespace eval ::scbase_clk {
    namespace path ::tuvk::lay
    begin scbase_clk

    variable pitch 4.0     ;# column pitch (um): one-finger devices, spines 0.8 um apart
    variable gates {Xi0 Xi1 Xn1 Xn2 Xd1a Xd1b Xd2a Xd2b Xb1a Xb1b Xb1c Xb2a Xb2c}

    # One column of a gate cell at x = left: the NMOS n (mosarray from y 1) with its source run
    # down into the ptap ring (outer box from y 0), the PMOS p above the ntap ring's bottom (1.5 um
    # from the ptap ring, the n-well 0.62 um outside the ring). Returns the two mosarray dicts.
    proc column {n p left} {
        set a [mosarray $n 0 2.0 -left $left -gate right]
        lassign [dict get $a S] sx1 sy1 sx2 -
        rect m1 $sx1 0.3 $sx2 $sy1
        set pb [expr {[lindex [dict get $a bbox] 3] + 1.0 + 1.5 + 0.62}]
        set b [mosarray $p 0 [expr {$pb + 2.0}] -left $left -gate right]
        return [list $a $b]
    }
    # Terminal t (G or D) of NMOS a joined to PMOS b's straight above: metal3 from a's spine top to
    # b's spine bottom.
    proc link {a b t} {
        lassign [term $a $t top] x1 y1
        lassign [term $b $t bottom] x2 y2
        if {abs($x1 - $x2) > 0.001} { error "scbase_clk: $t spines of a column at $x1 and $x2" }
        rect m3 [expr {$x1 - 0.15}] $y1 [expr {$x1 + 0.15}] $y2
    }

    # Gates side by side; their pins' conn points as stubs for the channel.
    set x 0.0
    set stubs {}
    set vdds {}
    set ptop 0
    set ckt [dict get $::tuvk::lay::ckts scbase_clk insts]
    foreach g $gates {
        set model [dict get $ckt $g model]
        set nodes [dict get $ckt $g nodes]
        place $model $g $x 0
        set pins [dict get $::tuvk::lay::ckts $model pins]
        foreach {c pin} [set ::${model}::pins] {
            set net [lindex $nodes [lsearch $pins $pin]]
            lassign [at $g $c] - cx cy
            lappend stubs [list $net $cx $cy]
        }
        foreach r [set ::${model}::vdds] {
            lassign $r a - c d
            lappend vdds [list [expr {$a + $x}] [expr {$c + $x}] $d]
        }
        set ptop [expr {max($ptop, [set ::${model}::ptop])}]
        set x [expr {$x + [set ::${model}::width]}]
    }
    set xr [expr {$x - $pitch + 3.39}]   ;# the last column's gate spine's right edge
    # rings: ptap round the NMOS row (outer box from y 0), ntap round the PMOS row, 1.3 um wider on
    # the left for vdd's stack down past the ptap ring
    set ntop 5.78
    set nring [list -1.0 0.0 [expr {$xr + 1.0}] $ntop]
    tapring ptap {*}$nring
    set pring [list -2.3 [expr {$ntop + 1.5 + 0.62}] [expr {$xr + 1.0}] [expr {$ptop + 1.0}]]
    tapring ntap {*}$pring
    foreach v $vdds {
        lassign $v a c d
        rect m1 $a $d $c [expr {[lindex $pring 3] - 0.3}]
    }
    # vss from the ptap ring's bottom side, vdd from the ntap ring's left side, into the channel
    lappend stubs [list vss {*}[ringvia $nring bottom [expr {$xr + 0.6}]]]
    lappend stubs [list vdd {*}[ringvia $pring left [expr {[lindex $pring 1] + 0.6}]]]
    set xl -3.0
    set xe [expr {$xr + 1.5}]
    set spans [dict create clk [list $xe $xe] vdd [list $xe $xe] vss [list $xe $xe]]
    foreach n {az1 az1b az2 az2b} { dict set spans $n [list $xl $xl] }
    set order {vss vdd az2b az2 az1b az1}
    set plan [::scbase_sc::channel 0 $stubs $order $spans 0]
    set y0 [expr {-0.85 - 0.9 * [dict get $plan n]}]
    set tracks [::scbase_sc::channel $y0 $stubs $order $spans 1]
    foreach n {az1 az1b az2 az2b} { conn $n m4 $xl [dict get $tracks $n] }
    foreach n {clk vdd vss} { conn $n m4 $xe [dict get $tracks $n] }
    variable bbox [list $xl $y0 $xe [expr {[lindex $pring 3] + 0.62}]]
}
