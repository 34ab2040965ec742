# refchan_bias: the bias block (subckt refchan_bias). Sizes come from the netlist.
#
# A column of metal3 bus lines on the left (one per net) joins everything. To its right, bottom
# up: channel T1 (metal4 tracks of the NMOS terminals), the NMOS row (XMB0, XMB1, XMC, each in a
# ptap ring), the PMOS row (XMP0, XMP1, ntap rings), channel T2 (tracks of the PMOS terminals);
# XCC (vcas) right of the PMOS row, over XMC. Above T2 the PMOS gate cap XCFM (gate pbias, S = D =
# bulk = vdd) folded into rows as wide as the block, in its own n-well and ntap ring (vdd), its gate
# spine strapped in metal3 and joined to the pbias bus on metal4; the pbias filter cap XCF (bottom
# plate vdd, which shields XCFM's gate and pbias metal) over it, top edges level. On top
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

    # Caps: top plates by a TopMetal1 stub to a stack left of the plate, bottom plates by a via4 in
    # the plate's margin.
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
    # XCC right of the PMOS row (clear of XMP1's gate spine, whose pbias riser would otherwise
    # pass under its vss plate), over XMC, level with the NMOS row's bottom.
    set hc [expr {([dict get [params XCC] w] * 1e6 + 1.2) / 2}]
    set cc [cap XCC [expr {[lindex [dict get $pm(XMP1) ring] 2] + 0.5 + $hc}] [expr {$nbase + $hc}] vcas vss]

    # XCFM (PMOS gate cap, gate pbias, S = D = bulk = vdd) above the MOS block in its own ntap
    # ring, folded into rows that fill the block's width; XCF (bottom plate vdd) over it, its top
    # edge on the ring's, so the gate (and its metal) lies under the vdd plate.
    set fb [expr {max($mtop, [lindex $cc 3]) + $gap + 0.62}]
    set fw [expr {max($mright, [lindex $cc 2]) - $body}]
    set t [device XCFM 0 0 -name XCFM_pitch nf 2 m 1]      ;# finger pitch, from a trial pair
    set cols [lsort -real [lmap c [concat [dict get $t S] [dict get $t D]] {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]]
    select cell XCFM_pitch; delete
    # fingers per row: the block's width less about 5.2 um (spines, ring, its n-well's margin)
    set per [expr {max(1, int(floor(($fw - 5.2) / ([lindex $cols 1] - [lindex $cols 0]))))}]
    set p [params XCFM]
    set nfm [expr {int([getdef $p ng 1]) * int([getdef $p m 1])}]
    set cm [mosring XCFM ntap $body $fb -rows [expr {($nfm + $per - 1) / $per}] -gate right]
    set fr [dict get $cm ring]
    tie $cm S
    # D spine (metal2) to the ring's left side at its bottom end
    lassign [dict get $cm D] dx1 dy1 dx2 -
    set yd [expr {$dy1 + 0.3}]
    via m1 m2 [expr {[lindex $fr 0] + 0.3}] $yd
    rect m2 [expr {[lindex $fr 0] + 0.3}] [expr {$yd - 0.15}] $dx2 [expr {$yd + 0.15}]
    # ring to the vdd bus at mid height
    set yv [expr {([lindex $fr 1] + [lindex $fr 3]) / 2}]
    via m1 m4 [expr {[lindex $fr 0] + 0.3}] $yv
    busvia vdd $yv [expr {[lindex $fr 0] + 0.3}]
    # gate: a metal3 strap over the G spine, via stacks at every row's gate bar; metal4 from the
    # strap to the pbias bus on the line of XCF's top plate (under the vdd plate: pbias-vdd only)
    lassign [dict get $cm G] gx1 gy1 gx2 gy2
    set gxc [expr {($gx1 + $gx2) / 2}]
    foreach b [dict get $cm gbars] { via m1 m3 $gxc [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }
    rect m3 [expr {$gxc - 0.3}] $gy1 [expr {$gxc + 0.3}] $gy2
    set hf [expr {([dict get [params XCF] w] * 1e6 + 1.2) / 2}]
    set cf [cap XCF [expr {$body + 1.5 + $hf}] [expr {[lindex $fr 3] - $hf}] pbias vdd]
    set yg [expr {[lindex $cf 3] - 2.0}]   ;# on the line of XCF's top plate to the bus
    via m3 m4 $gxc $yg
    busvia pbias $yg $gxc
    set right [expr {max($mright, [lindex $cf 2], [lindex $cc 2], [lindex $fr 2] + 0.62)}]

    # Strip: XRF and XRV turned flat, left ends at the bus, right ends back by metal2.
    # (the parent may ask for it higher: strip_min, to clear the cell placed under its right part)
    variable strip_min
    if {![info exists strip_min]} { set strip_min 0 }
    set ys [expr {max([lindex $cf 3] + 2.0, [lindex $fr 3] + 2.0, $strip_min + 0.5)}]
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
