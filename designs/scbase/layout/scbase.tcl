# scbase: the channel's top cell (subckt scbase: in out vref ibias clk vdd vss): refchan's floor
# plan (layout/refchan.tcl) with the switched-capacitor stage in place of the gm-C stage.
#
# The CSA (refchan_csa) runs along the bottom; above it the channel of metal4 tracks (bottom up
# vss, csa_out, vcas, ibias, vref, pbias, vdd, ptat), under the tracks refchan's strip of the
# bias block's five long rppd and above it the stage's strip (scbase_sc_res: XRPR, XRRs, XRR);
# above the channel the bias block on the left and the switched-capacitor stage (scbase_sc) on
# the right. refchan's cells are drawn by refchan's scripts (layout/refchan_*.tcl source them).
# The stage's strip: XRR's right end (out) and the metal2 returns of XRR's, XRPR's and XRRs's
# left ends (m, spr, sr) rise in metal3 straight through the channel into the stage's bottom-edge
# stubs of those nets; XRPR's and XRRs's right ends (vdd, vss) are stubbed to the channel's tracks.
# Pins: in and vss at the CSA's input run on the left edge (as refchan), ibias at its track's
# left end, vdd at its track's right end, out, vref and clk at the stage's right edge.
namespace eval ::scbase {
    namespace path ::tuvk::lay
    begin scbase

    set gap 1.5
    set csa [place refchan_csa Xcsa 0 0]
    set ych [lindex $::refchan_csa::bbox 3]

    # Channel tracks (metal4), one per net, 0.7 um apart, the supplies 3 um wide (the CSA draws
    # about 1 mA); their order is chosen below.
    # pbias and ptat (PMOS gates: they must follow vdd) on either side of the vdd track, pbias
    # 1.5 um from the track below it
    # vssk: the stage's clock generator's own return to the vss pin (its switching current through
    # the vss track reached XM1's source, 0.8 mV at each clock edge: 5 fC at the 6 pF detector)
    set nets {vss vssk csa_out vcas ibias vref pbias vdd ptat}
    set width [dict create vss 3.0 vdd 3.0 vssk 1.0]
    proc tw {net} { upvar width width; expr {[dict exists $width $net] ? [dict get $width $net] : 0.5} }
    set yb [expr {$ych + 0.7 * ([llength $nets] + 1) + [tcl::mathop::+ {*}[lmap n $nets {tw $n}]] + 0.3 + 0.8 + 0.5}]   ;# blocks above start here

    # bias block drawn first: the strip's left ends lie under its bus lines.
    draw refchan_bias
    place refchan_bias Xbias 0 $yb
    set xg [expr {$::refchan_bias::body_right + $gap}]
    place scbase_sc Xsc $xg $yb
    # the bias block's long resistors: a strip under the channel's tracks
    namespace eval ::refchan_bias_res {}
    set ::refchan_bias_res::lefts {}
    foreach {inst net} {XRT sr XRP0 sp0 XRP1 sp1 XRF pd XRV vcasr} {
        dict set ::refchan_bias_res::lefts $inst [dict get $::refchan_bias::bus $net]
    }
    place refchan_bias_res Xres 0 [expr {$ych + 0.4}]
    # the stage's long rppd above it: XRR's right end (out) under the stage's out stub, the left
    # ends' returns under the m, spr and sr stubs
    namespace eval ::scbase_sc_res {}
    set rx [dict create]
    foreach net {out m spr sr} { dict set rx $net [lindex [at Xsc $net] 1] }
    set ::scbase_sc_res::spec [dict create XRR [list 0 r [dict get $rx out] [dict get $rx m]] \
        XRPR [list 1 l 7.0 [dict get $rx spr]] XRRs [list 2 l 16.0 [dict get $rx sr]]]
    place scbase_sc_res Xscr 0 [expr {$ych + 0.4 + [lindex $::refchan_bias_res::bbox 3] + 0.3}]
    # XCPT (ptat filter, bottom plate vdd) over the CSA's load, above its n2 track: its bottom
    # plate by a via4 in its left margin onto the CSA's vdd track (metal4), its top plate by a
    # TopMetal1 strip straight up over the channel to a stack onto the ptat track.
    draw refchan_bias_cpt
    lassign $::refchan_bias_cpt::bbox cb1 cb2 cb3 cb4
    set cpx1 86.0
    set cpy1 [expr {$::refchan_csa::yn2 + 2.2}]
    set cp [place refchan_bias_cpt Xcpt [expr {$cpx1 - $cb1}] [expr {$cpy1 - $cb2}]]
    set cpx2 [expr {$cpx1 + $cb3 - $cb1}]
    set cpy2 [expr {$cpy1 + $cb4 - $cb2}]
    if {$cpx2 > $::refchan_csa::xend - 0.5} { error "refchan: XCPT ($cpx2) past the CSA ($::refchan_csa::xend)" }
    via m4 m5 [expr {$cpx1 + 0.3}] $::refchan_csa::yvdd
    rect m4 [expr {$cpx1 + 0.05}] [expr {$::refchan_csa::yvdd - 0.25}] [expr {$cpx1 + 6.0}] [expr {$::refchan_csa::yvdd + 0.25}]
    set cptx [expr {($cpx1 + $cpx2) / 2}]
    # XRT's vss end: a metal2 line back along the strip (between XRT and XRP0) to the bias block's
    # vss bus line, not to the channel's vss track: the gm-C stage's return current runs along that
    # track, and the PTAT core's current is n Ut ln 8 less the vss difference between XRT's end and
    # XMNa's source, over RT (1 mV is 1.4 %)
    lassign [at Xres XRT.r] - xrt yrt
    set yret [expr {$yrt + 1.3}]
    set xvb [dict get $::refchan_bias::bus vss]
    rect m2 [expr {$xrt - 0.25}] $yrt [expr {$xrt + 0.25}] [expr {$yret + 0.15}]
    rect m2 [expr {$xvb - 0.25}] [expr {$yret - 0.15}] [expr {$xrt + 0.25}] [expr {$yret + 0.15}]
    via m2 m3 $xvb $yret
    # left ends: metal3 straight up to the bias block's bus line of their net (which reaches its
    # bottom edge)
    set risers {}
    foreach inst {XRT XRP0 XRP1 XRF XRV} {
        lassign [at Xres $inst.l] - x y
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yb + 0.5}]
        lappend risers $x
    }
    # the stage's strip: straight up into the stage's stubs (which end on its bottom edge)
    foreach c {XRR.r XRR.l XRPR.l XRRs.l} {
        lassign [at Xscr $c] - x y
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yb
        lappend risers $x
    }

    # Stubs: CSA's from below, the others' from above. A stub from below and one from above at
    # nearly the same x must not overlap: the lower one's track must lie under the upper one's.
    # Track order: the default order above, changed only as these pairs demand.
    # ibias's pin at the channel's left end; vdd's at its right end, next to the CSA's 2 um stub:
    # the CSA's 1 mA then runs a few um of track, and the bias block's vdd tap (the PTAT core's
    # PMOS sources) and the gm-C stage's (its tail XMAT, a weak-inversion mirror of that core:
    # 1 mV between them is 3 % of tail current, 4 mV of track drop cost 5 % of the high-pass corner)
    # sit on one potential
    set pinned {ibias vdd}
    set xright [expr {max([lindex $::refchan_csa::bbox 2] + 0.62, [lindex [bbox Xsc] 2])}]
    set below {}; set above {}
    foreach {inst nets_} {Xcsa {vcas ibias csa_out pbias vdd vss} Xbias {ibias pbias vcas ptat vref vdd vss} Xsc {csa_out pbias vref vdd vss}
                          Xres {XRP0.r vdd XRP1.r vdd XRF.r pbias XRV.r vcas} Xscr {XRPR.r vdd XRRs.r vss}} {
        if {$inst in {Xres Xscr}} {
            foreach {c net} $nets_ {
                lassign [at $inst $c] layer x y
                lappend below [list $net $x $y strip]
            }
            continue
        }
        # (the stage's clock generator has its own supply stubs, vdd_k and vss_k)
        foreach net [expr {$inst eq "Xsc" ? [concat $nets_ vdd_k vss_k] : $nets_}] {
            lassign [at $inst $net] layer x y
            set net [string map {vss_k vssk vdd_k vdd} $net]
            # the CSA's vdd stub (XM3's 1 mA through XR3) 2 um wide, on a cut array into its track
            if {$inst eq "Xcsa"} { lappend below [list $net $x $y [expr {$net eq "vdd" ? "wide" : ""}]] } else { lappend above [list $net $x $y] }
        }
    }
    set after [dict create]   ;# net -> nets whose track must lie under it
    foreach b $below {
        lassign $b n1 x1 - k1
        foreach a $above {
            lassign $a n2 x2 - k2
            if {$n1 ne $n2 && abs($x1 - $x2) < 1.2 + ($k1 eq "wide" ? 0.85 : 0) + ($k2 eq "wide" ? 0.85 : 0)} { dict lappend after $n2 $n1 }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set pick ""
        foreach net $nets {
            if {$net in $order} continue
            set ok 1
            foreach m [expr {[dict exists $after $net] ? [dict get $after $net] : {}}] { if {$m ni $order} { set ok 0 } }
            if {$ok} { set pick $net; break }
        }
        if {$pick eq ""} { error "refchan: channel stubs cross both ways, no track order fits" }
        lappend order $pick
    }
    # (XRT's metal2 return meets the bias block's vss stub at the lowest track's height)
    if {[lindex $order 0] ne "vss"} { error "scbase: the vss track is not the lowest ($order)" }
    set tracks [dict create]
    set y [expr {$ych + 0.7}]
    foreach net $order {
        if {$net eq "pbias"} { set y [expr {$y + 0.8}] }
        dict set tracks $net [expr {$y + [tw $net] / 2}]; set y [expr {$y + [tw $net] + 0.7}]
    }
    set wide [dict create]
    foreach s [concat $below $above] {
        lassign $s net x y kind
        foreach r $risers { if {abs($x - $r) < 0.7 + ($kind eq "wide" ? 0.85 : 0)} { error "scbase: $net stub at $x meets a strip riser at $r" } }
        set ty [dict get $tracks $net]
        # (a strip end's stub as wide as its via pad: no notch between pad and track cluster)
        set hw [expr {$kind eq "strip" ? 0.25 : $kind eq "wide" ? 1.0 : 0.15}]
        if {$kind eq "wide"} { dict lappend wide $net $x }
        rect m3 [expr {$x - $hw}] [expr {min($y, $ty)}] [expr {$x + $hw}] [expr {max($y, $ty)}]
        dict lappend span $net $x
    }
    foreach s1 $below {
        foreach s2 $below {
            lassign $s1 n1 x1; lassign $s2 n2 x2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.7} { error "refchan: stubs $n1 and $n2 from below at $x1 and $x2" }
        }
    }
    dict for {net xs} $span {
        set ty [dict get $tracks $net]
        set h [expr {([tw $net] - 0.5) / 2}]   ;# a supply stub lands on its wide track with a cut array
        # Stubs of one net less than 1 um apart (one from below, one from above) form a cluster:
        # one metal3 pad over all of them at the track, so no metal3 gap under the spacing rule is
        # left between them, and one via3 (or cut array) for the cluster, so that no two cuts sit
        # closer than the via3 spacing rule.
        set xs [lsort -real $xs]
        set clusters {}; set cl {}
        foreach x $xs {
            if {[llength $cl] && $x - [lindex $cl end] >= 1.0} { lappend clusters $cl; set cl {} }
            lappend cl $x
        }
        lappend clusters $cl
        foreach cl $clusters {
            set xa [lindex $cl 0]; set xb [lindex $cl end]
            set pw 0.3
            if {[dict exists $wide $net]} { foreach x $cl { if {$x in [dict get $wide $net]} { set pw 1.0 } } }
            if {$xb > $xa} { rect m3 [expr {$xa - $pw}] [expr {$ty - 0.25}] [expr {$xb + $pw}] [expr {$ty + 0.25}] }
            if {$h > 0} {
                viarect m3 m4 [expr {$xa - $pw}] [expr {$ty - $h}] [expr {$xb + $pw}] [expr {$ty + $h}]
            } else {
                via m3 m4 [expr {($xa + $xb) / 2}] $ty
            }
        }
        set h [expr {[tw $net] / 2}]
        set lo [expr {$net in {ibias vssk} ? 0 : [tcl::mathfunc::min {*}$xs] - 0.3}]
        set hi [expr {$net eq "vdd" ? $xright : [tcl::mathfunc::max {*}$xs] + 0.3}]
        # ptat's track (the bias block's stub alone, no stage takes ptat here) runs on to XCPT's stack
        if {$net eq "ptat"} { set hi [expr {max($hi, $cptx + 0.3)}] }
        rect m4 $lo [expr {$ty - $h}] $hi [expr {$ty + $h}]
        if {$net eq "ibias"} { pin $net m4 0 [expr {$ty - $h}] 0.5 [expr {$ty + $h}] }
        if {$net eq "vdd"} { pin $net m4 [expr {$hi - 0.5}] [expr {$ty - $h}] $hi [expr {$ty + $h}] }
    }

    # XCPT's top plate up to the ptat track
    set ypt [dict get $tracks ptat]
    rect m6 [expr {$cptx - 0.82}] [expr {$cpy2 - 3.0}] [expr {$cptx + 0.82}] [expr {$ypt + 0.82}]
    via m4 m6 $cptx $ypt

    # in and vss: the CSA's input run and the grounded guard above it (both metal5) reach the left
    # edge next to XM1: the detector's loop closes there.
    lassign [at Xcsa in] layer
    pin in $layer {*}$::refchan_csa::inpin
    pin vss m5 {*}$::refchan_csa::vsspin
    # vssk: from its track's left end a metal5 strap down the left edge onto the vss pin's guard
    lassign $::refchan_csa::vsspin - - - vtop
    set yk [dict get $tracks vssk]
    via m4 m5 0.25 $yk
    rect m5 0 $vtop 0.5 $yk
    # out, vref, clk: the stage's metal4 lines end on its right edge, the cell's right edge.
    foreach {net c} {out out_pin vref vref_pin clk clk} {
        lassign [at Xsc $c] layer x y
        pin $net m4 [expr {$x - 0.5}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    }
}
