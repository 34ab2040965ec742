# refchan_bias: the bias block (subckt refchan_bias). Sizes come from the netlist.
#
# A column of metal3 bus lines on the left (one per net) joins everything. To its right, bottom
# up: channel T1 (metal4 tracks of the NMOS terminals), the NMOS row (XMB0, XMB1, XMC, each in a
# ptap ring), the PMOS row (XMP0, XMP1, ntap rings), channel T2 (tracks of the PMOS terminals);
# the pbias filter cap XCF (bottom plate vdd) sits over this whole MOS block, XCC above it. On top
# a strip holds the two long rppd (XRF, XRV) turned flat, with metal2 lines bringing their right
# ends back to the bus; the strip is longer than the block, so the parent places refchan_gmc
# under its right part. The nets the top cell joins (ibias pbias vcas vdd vss) end as metal3
# stubs on the cell's bottom edge (y = 0).
namespace eval ::refchan_bias {
    namespace path ::tuvk::lay
    begin refchan_bias

    variable gap 1.5
    # bus lines (metal3, x) and the nets of the two channels
    variable bus {ibias 1.0 pd 2.2 vcasr 3.4 vss 4.6 pbias 5.8 vdd 7.0 vcas 8.2}
    variable body 11.0     ;# left edge of the devices
    set t1 {ibias 1.0 pd 2.2 vcasr 3.4 vss 4.6}
    set nbase 6.0          ;# NMOS rings' bottom

    proc bx {net} { variable bus; dict get $bus $net }
    # metal3 from p {x y} to height y2, via3 there; metal4 from there to the bus line of net.
    proc tobus {p y2 net} {
        lassign $p x y
        rect m3 [expr {$x - 0.15}] [expr {min($y, $y2)}] [expr {$x + 0.15}] [expr {max($y, $y2)}]
        via m3 m4 $x $y2
        busvia $net $y2 $x
    }
    # metal4 from x to the bus line of net at height y, via3 on the line.
    proc busvia {net y x} {
        set b [bx $net]
        rect m4 [expr {min($x, $b) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $b) + 0.25}] [expr {$y + 0.25}]
        via m3 m4 $b $y
        variable reach
        dict lappend reach $net $y
    }
    variable reach [dict create]

    # NMOS row.
    set x $body
    foreach i {XMB0 XMB1 XMC} {
        set n($i) [mosring $i ptap $x $nbase -maxw 12 -gate right]
        tie $n($i) S
        set x [expr {[lindex [dict get $n($i) ring] 2] + $gap}]
    }
    busvia vss [dict get $t1 vss] $x   ;# the vss track, tapped below by each ring
    foreach i {XMB0 XMB1 XMC} {
        set ring [dict get $n($i) ring]
        set p [ringvia $ring bottom [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]]
        tobus $p [dict get $t1 vss] vss
    }
    foreach {i t net} {XMB0 D ibias XMB0 G ibias XMB1 D pd XMB1 G ibias XMC D vcasr XMC G vcasr} {
        tobus [term $n($i) $t bottom] [dict get $t1 $net] $net
    }
    set ntop [tcl::mathfunc::max {*}[lmap i {XMB0 XMB1 XMC} {lindex [dict get $n($i) ring] 3}]]

    # PMOS row and channel T2 above it.
    set x $body
    foreach i {XMP0 XMP1} {
        set pm($i) [mosring $i ntap $x [expr {$ntop + $gap + 0.6}] -maxw 12 -gate right]
        tie $pm($i) S
        set x [expr {[lindex [dict get $pm($i) ring] 2] + $gap + 1.2}]
    }
    set ptop [tcl::mathfunc::max {*}[lmap i {XMP0 XMP1} {lindex [dict get $pm($i) ring] 3}]]
    set t2 [dict create]
    set k 0
    foreach net {pd vcasr pbias vdd} { dict set t2 $net [expr {$ptop + 1.0 + 1.2 * $k}]; incr k }
    foreach {i t net} {XMP0 D pd XMP0 G pd XMP1 D vcasr XMP1 G pbias} {
        tobus [term $pm($i) $t top] [dict get $t2 $net] $net
    }
    foreach i {XMP0 XMP1} {
        set ring [dict get $pm($i) ring]
        tobus [ringvia $ring top [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]] [dict get $t2 vdd] vdd
    }
    set mtop [expr {[dict get $t2 vdd] + 0.25}]
    set mright [tcl::mathfunc::max {*}[lmap a [list $n(XMB0) $n(XMB1) $n(XMC) $pm(XMP0) $pm(XMP1)] {lindex [dict get $a ring] 2}]]

    # XCF over the MOS block, XCC above it; top plates by a TopMetal1 stub to a stack left of
    # the plate, bottom plates by a via4 in the plate's margin.
    proc cap {inst cx cy top bot} {
        variable body
        set c [device $inst $cx $cy]
        lassign [dict get $c bbox] x1 y1 x2 y2
        set sx [expr {$x1 - 1.5}]
        set sy [expr {$y2 - 2.0}]
        via m4 m6 $sx $sy
        rect m6 [expr {$sx - 0.82}] [expr {$sy - 0.82}] [expr {$x1 + 3.0}] [expr {$sy + 0.82}]
        busvia $top $sy $sx
        set by [expr {$y1 + 2.0}]
        via m4 m5 [expr {$x1 + 0.5}] $by
        busvia $bot $by [expr {$x1 + 0.5}]
        return [dict get $c bbox]
    }
    set hf [expr {([dict get [params XCF] w] * 1e6 + 1.2) / 2}]
    set hc [expr {([dict get [params XCC] w] * 1e6 + 1.2) / 2}]
    set cx0 [expr {$body + 1.5}]
    set cf [cap XCF [expr {$cx0 + $hf}] [expr {max($nbase, $mtop - 2 * $hf) + $hf}] pbias vdd]
    set cc [cap XCC [expr {$cx0 + $hc}] [expr {max([lindex $cf 3], $mtop) + $gap + $hc}] vcas vss]
    set right [expr {max($mright, [lindex $cf 2], [lindex $cc 2])}]

    # Strip: XRF and XRV turned flat, left ends at the bus, right ends back by metal2.
    # (the parent may ask for it higher: strip_min, to clear the cell placed under its right part)
    variable strip_min
    if {![info exists strip_min]} { set strip_min 0 }
    set ys [expr {max([lindex $cc 3] + 2.0, $strip_min + 0.5)}]
    set k 0
    foreach {inst left back} {XRF pd pbias XRV vcasr vcas} {
        set y [expr {$ys + $k * 2.6}]
        set r [device $inst 0 $y -orient 90]
        lassign [dict get $r bbox] a - c -
        select cell $inst; delete                 ;# drawn once to learn its length
        set r [device $inst [expr {0.6 + 0.6 - $a}] $y -orient 90]
        set e [resends $r]
        lassign [dict get $e bot] lx ly
        lassign [dict get $e top] rx ry
        via m2 m4 $lx $ly
        busvia $left $ly $lx
        set yb [expr {$y + 1.3}]
        rect m2 [expr {$rx - 0.25}] $ry [expr {$rx + 0.25}] $yb
        rect m2 [bx $back] [expr {$yb - 0.15}] [expr {$rx + 0.25}] [expr {$yb + 0.15}]
        via m2 m3 [bx $back] $yb
        dict lappend reach $back $yb
        variable strip_right [expr {$rx + 0.5}]
        incr k
    }
    set celltop [expr {$ys + 2.6 + 1.3 + 0.6}]

    # Bus lines: from the bottom edge (nets the top cell joins) or their lowest tap to the highest.
    foreach {net x} $bus {
        set ys_ [dict get $reach $net]
        set lo [expr {$net in {ibias pbias vcas vdd vss} ? 0 : [tcl::mathfunc::min {*}$ys_] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$ys_] + 0.25}]
        rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
        if {$net in {ibias pbias vcas vdd vss}} { conn $net m3 $x 0 }
    }
    variable bbox [list 0 0 $right $celltop]
    variable body_right $right
}
