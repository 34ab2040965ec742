# refchan_bias: the bias block (subckt refchan_bias). Sizes come from the netlist.
#
# A column of metal3 bus lines on the left (one per net) joins everything. To its right, bottom
# up: channel T1 (metal4 tracks of the first NMOS row's terminals), NMOS row N1 (XMB0, XMB1, XMC
# and the PTAT start-up XMsu, each in a ptap ring, terminals taken at the bottom), NMOS row N2 (the
# PTAT core's XMNa, XMNc, XMNb, terminals taken at the top), channel Tm (its lower tracks take N2's
# terminals from below, its upper tracks the PMOS row's from above, so no two stubs meet), the
# PMOS row (XMP0, XMP1, XMPa, XMPb, ntap rings), the PMOS gate cap XCFM (gate pbias, S = D = bulk
# = vdd) folded into rows as wide as the block, in its own n-well and ntap ring (vdd), its gate
# spine strapped in metal3 and joined to the pbias bus on metal4. The pbias filter cap XCF (bottom
# plate vdd, which shields XCFM's gate and pbias metal) lies over XCFM, the PMOS row and Tm's
# upper tracks (pd, pbias, vdd, the mirror sources: nets that follow vdd), its top edge on XCFM's
# ring's; XCC (vcas) over the NMOS rows' left end, under XCF. The five long rppd (XRT, XRP0,
# XRP1, XRF, XRV) are drawn by refchan_bias_res, which the top cell places under its channel: their
# inner ends (sr, sp0, sp1, pd, vcasr) reach this block by metal3 on the lines of these nets' bus
# lines, which run down to the bottom edge for them. The nets the top cell joins (ibias pbias vcas
# ptat vref vdd vss) end as metal3 stubs on the cell's bottom edge (y = 0).
namespace eval ::refchan_bias {
    namespace path ::tuvk::lay
    begin refchan_bias

    variable gap 1.5
    # bus lines (metal3, x): the resistor nets first (the strip's left ends lie under them)
    # (ptat, the PTAT core's PMOS gate line, between vdd and the devices; pbias beside vdd)
    set bnets {sr sp0 sp1 pd vcasr ibias vss vcas vref ng nc pbias vdd ptat}
    variable bus {}
    set k 0
    foreach nn $bnets { lappend bus $nn [expr {1.0 + 0.8 * $k}]; incr k }
    variable body [expr {1.0 + 0.8 * ($k - 1) + 1.6}]   ;# left edge of the devices
    set tp 0.9   ;# track pitch
    set t1 {}
    set k 0
    foreach nn {vss ng ibias vcasr ptat pd} { lappend t1 $nn [expr {1.0 + $tp * $k}]; incr k }
    set nbase [expr {1.0 + $tp * ($k - 1) + 1.5}]   ;# N1 rings' bottom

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
    proc ringmid {a} { set r [dict get $a ring]; expr {([lindex $r 0] + [lindex $r 2]) / 2} }

    # N1: every device in its own ptap ring, terminals at the bottom to T1.
    set x $body
    foreach {i w} {XMB0 12 XMB1 12 XMC 12 XMsu 16} {
        set n($i) [mosring $i ptap $x $nbase -maxw $w -gate right]
        if {$i ne "XMsu"} { tie $n($i) S }
        set x [expr {[lindex [dict get $n($i) ring] 2] + $gap}]
    }
    set n1right [expr {$x - $gap}]
    foreach i {XMB0 XMB1 XMC XMsu} {
        tobus [ringvia [dict get $n($i) ring] bottom [ringmid $n($i)]] [dict get $t1 vss] vss
    }
    foreach {i t net} {XMB0 D ibias XMB0 G ibias XMB1 D pd XMB1 G ibias XMC D vcasr XMC G vcasr
                       XMsu D ptat XMsu G ibias XMsu S ng} {
        tobus [term $n($i) $t bottom] [dict get $t1 $net] $net
    }
    set n1top [tcl::mathfunc::max {*}[lmap i {XMB0 XMB1 XMC XMsu} {lindex [dict get $n($i) ring] 3}]]

    # N2: the PTAT core's NMOS, terminals at the top to Tm's lower tracks.
    set x $body
    foreach {i w} {XMNa 12 XMNc 12 XMNb 26} {
        set n($i) [mosring $i ptap $x [expr {$n1top + $gap}] -maxw $w -gate right]
        if {$i eq "XMNa"} { tie $n($i) S }
        set x [expr {[lindex [dict get $n($i) ring] 2] + $gap}]
    }
    set n2right [expr {$x - $gap}]
    set n2top [tcl::mathfunc::max {*}[lmap i {XMNa XMNc XMNb} {lindex [dict get $n($i) ring] 3}]]
    set tm {}
    set k 0
    foreach nn {vss ng sr nc vref ptat  pd pbias sp0 vdd ptat2 sp1 vcasr ng2} {
        lappend tm $nn [expr {$n2top + 1.0 + $tp * $k}]; incr k
    }
    set tmtop [expr {$n2top + 1.0 + $tp * ($k - 1)}]
    proc tnet {n} { string map {ptat2 ptat ng2 ng} $n }
    foreach i {XMNa XMNc XMNb} {
        tobus [ringvia [dict get $n($i) ring] top [ringmid $n($i)]] [dict get $tm vss] vss
    }
    foreach {i t net} {XMNa D ng XMNa G ng XMNc D ptat XMNc G vref XMNc S nc XMNb D nc XMNb G ng XMNb S sr} {
        tobus [term $n($i) $t top] [dict get $tm $net] $net
    }

    # PMOS row above Tm, terminals at the bottom to Tm's upper tracks.
    set x $body
    set pbase [expr {$tmtop + 1.0 + 0.62}]
    foreach {i w} {XMP0 12 XMP1 12 XMPa 12 XMPb 12} {
        set pm($i) [mosring $i ntap $x $pbase -maxw $w -gate right]
        if {$i in {XMPa XMPb}} { tie $pm($i) S }
        set x [expr {[lindex [dict get $pm($i) ring] 2] + $gap + 1.24}]
    }
    foreach i {XMP0 XMP1 XMPa XMPb} {
        tobus [ringvia [dict get $pm($i) ring] bottom [ringmid $pm($i)]] [dict get $tm vdd] vdd
    }
    foreach {i t net} {XMP0 D pd XMP0 G pd XMP0 S sp0 XMP1 D vcasr XMP1 G pbias XMP1 S sp1
                       XMPa D ptat2 XMPa G ptat2 XMPb D ng2 XMPb G ptat2} {
        tobus [term $pm($i) $t bottom] [dict get $tm $net] [tnet $net]
    }
    set ptop [tcl::mathfunc::max {*}[lmap i [array names pm] {lindex [dict get $pm($i) ring] 3}]]
    set mright [tcl::mathfunc::max $n1right $n2right {*}[lmap i [array names pm] {lindex [dict get $pm($i) ring] 2}]]

    # Caps: top plates by a TopMetal1 stub to a stack left of the plate, bottom plates by a via4 in
    # the plate's margin (height by above its bottom edge).
    proc cap {inst cx cy top bot {by 2.0}} {
        set c [device $inst $cx $cy]
        lassign [dict get $c bbox] x1 y1 x2 y2
        set sx [expr {$x1 - 1.5}]
        set sy [expr {$y2 - 2.0}]
        via m4 m6 $sx $sy
        rect m6 [expr {$sx - 0.82}] [expr {$sy - 0.82}] [expr {$x1 + 3.0}] [expr {$sy + 0.82}]
        busvia $top $sy $sx
        set by [expr {$y1 + $by}]
        via m4 m5 [expr {$x1 + 0.5}] $by
        busvia $bot $by [expr {$x1 + 0.5}]
        return [dict get $c bbox]
    }
    # XCC (vcas, bottom plate vss) over the NMOS rows' left end, level with N1's rings' bottom.
    set hc [expr {([dict get [params XCC] w] * 1e6 + 1.2) / 2}]
    set cc [cap XCC [expr {$body + 1.5 + $hc}] [expr {$nbase + $hc}] vcas vss]

    # XCFM above the PMOS row in its own ntap ring, folded into rows that fill the block's width.
    set fb [expr {$ptop + $gap + 1.24}]
    set hf [expr {([dict get [params XCF] w] * 1e6 + 1.2) / 2}]
    set fw [expr {max($mright, $body + 2 * $hf + 1.5) - $body}]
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
    # XCF: top edge on XCFM's ring's; its bottom plate's via in the PMOS row (no track there)
    set cfy [expr {[lindex $fr 3] - $hf}]
    set cf [cap XCF [expr {$body + 1.5 + $hf}] $cfy pbias vdd [expr {$pbase + 1.0 - ($cfy - $hf)}]]
    if {[lindex $cf 1] < [lindex $cc 3] + 1.0} { error "refchan_bias: XCF ([lindex $cf 1]) reaches XCC ([lindex $cc 3])" }
    set yg [expr {[lindex $cf 3] - 2.0}]   ;# on the line of XCF's top plate to the bus
    via m3 m4 $gxc $yg
    busvia pbias $yg $gxc
    set right [expr {max($mright, [lindex $cf 2], [lindex $cc 2], [lindex $fr 2] + 0.62)}]
    set celltop [expr {max([lindex $cf 3], [lindex $fr 3] + 0.62) + 0.3}]

    # Bus lines: from the bottom edge (nets the top cell joins, and the strip's nets) or their lowest
    # tap to the highest.
    set joined {ibias pbias vcas ptat vref vdd vss}
    foreach {net x} $bus {
        set ys_ [dict get $reach $net]
        set lo [expr {$net in $joined || $net in {sr sp0 sp1 pd vcasr} ? 0 : [tcl::mathfunc::min {*}$ys_] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$ys_] + 0.25}]
        rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
        if {$net in $joined} { conn $net m3 $x 0 }
    }
    variable bbox [list 0 0 $right $celltop]
    variable body_right $right
}
