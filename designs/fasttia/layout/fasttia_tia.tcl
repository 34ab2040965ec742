# fasttia_tia: the fast TIA (subckt fasttia_tia). Sizes come from the netlist; multi-finger MOS are
# folded into rows (kit mosring/mosarray), each in its own tap ring. The plan is refchan_csa's
# (designs/refchan/layout/refchan_csa.tcl) with the SiGe HBT XQ1 in place of its NMOS input XM1.
#
# Left to right along one row of devices: Cf, Rf (upright), XQ1 (the input, 10 emitters, from the
# process kit's generator as it draws it: base bar above the emitter plate, collector bar below,
# in the generator's own substrate ring and a closed ptap guard ring round that), XM2 (cascode), XM4 (follower), XM5 (its current source, two rows), XM3 (PMOS load, in
# an n-well ntap ring) with its source resistor XR3 lying flat above it. Under the row a channel of
# metal4 tracks (vss, csa_out, n1); n1 (XQ1's collector, XM2's source: 0.9 mA) leaves the collector
# bar by a metal2 lead down through both rings to its track. n2, the vdd track, XR3 and the stubs to
# the cell's top edge as in refchan_csa: n2 (the high-impedance node) short and low, XM3's drain
# lines (kit mosarray -dlines) joined by one metal4 track above the rings of XM2, XM4, XM5.
# The input net in: the base bar's metal2 strip (kit npnbar), which lies between the generator's
# grounded ring and the grounded emitter plate, a metal2 lead left over both rings to a collector
# (metal2..metal5) left of the guard ring, and from it a 4 um metal5 run to the left edge (pin in),
# with a metal5 stub down to Cf's bottom plate and a metal3 stub from Rf's top end. Run and
# collector lie between grounded metal5 guards under a grounded TopMetal1 cover (kit shield); the
# lead and the base strip under a grounded metal3 plate tied to the emitter plate; the guard above
# the run, widened to 4 um, carries the vss pin at the left edge, so the detector's ground return
# runs beside its input into the emitter (XQ1's 0.9 mA): the emitter plate rises on cut arrays
# (metal2..TopMetal1) all along it into a TopMetal1 plate over the device that joins the guards.
# Cf's top plate (csa_out) keeps 1.64 um from the cover.
namespace eval ::fasttia_tia {
    namespace path ::tuvk::lay
    begin fasttia_tia

    variable gap 1.5      ;# between neighbouring rings / blocks
    variable ybase 5.0    ;# bottom of the device row (rings); the bottom channel is below
    variable tracks {vss 1.0 csa_out 2.2 n1 3.4}
    variable tw 0.5       ;# track width (metal4)

    # Cf: bottom plate (metal5) = in, top plate (TopMetal1) = csa_out, its via stack below it.
    set cfp [params XCf]
    set half [expr {([dict get $cfp w] * 1e6 + 1.2) / 2}]
    set cfx [expr {1.0 + $half}]
    set cfx2 [expr {$cfx + $half}]

    # Rf upright right of Cf, its bottom end just above the channel.
    set rx [expr {$cfx2 + 2.0}]
    set r [device XRf $rx 0]
    lassign [dict get $r bbox] - ry1 - ry2
    select cell XRf; delete               ;# drawn once to learn its length, then placed
    set r [device XRf $rx [expr {$ybase + 1.0 + ($ry2 - $ry1) / 2}]]
    set rends [resends $r]

    # XQ1 as the generator draws it (emitter windows upright: KLayout's LVS reads an emitter's width
    # and length from its bounding box, so a turned device is another size), base bar above the
    # emitter plate, collector bar below; its ring inside a closed ptap guard ring 1 um clear of it.
    # The guard ring's lower left corner at rx + 2, ybase + 7 (the base strip, the input, then
    # sits at the height of refchan_csa's input run, with Cf below the run as there).
    set q [device XQ1 0 0]
    lassign [dict get $q ring] a b c e
    select cell XQ1; delete
    set qx [expr {$rx + 2.0 - ($a - 1.6)}]
    set qy [expr {$ybase + 7.0 - ($b - 1.6)}]
    set q [device XQ1 $qx $qy]
    lassign [dict get $q ring] a b c e
    set g1 [list [expr {$a - 1.6}] [expr {$b - 1.6}] [expr {$c + 1.6}] [expr {$e + 1.6}]]
    tapring ptap {*}$g1
    # the generator's ring joined to the guard ring on metal1 at both sides (both vss)
    rect m1 [expr {$a - 1.3}] [expr {$qy - 0.2}] [expr {$a + 0.3}] [expr {$qy + 0.2}]
    rect m1 [expr {$c - 0.3}] [expr {$qy - 0.2}] [expr {$c + 1.3}] [expr {$qy + 0.2}]
    dict set q ring $g1
    lassign $g1 m1x1 m1y1 m1x2 m1y2

    # The input run (metal5, inw wide) from the left edge to the collector left of the guard ring,
    # at the height of the base strip's middle; its guards (metal5, width sg at spacing ss) and
    # TopMetal1 cover.
    variable inw 4.0
    set ss 0.6; set sg 1.0
    set sgn 4.0           ;# the guard above the run, widened: the detector's ground return (pin vss)
    lassign [npnbar $q B] bx1 by1 bx2 by2
    set yin [expr {($by1 + $by2 + 0.3) / 2}]
    set runb [expr {$yin - $inw / 2}]
    set runt [expr {$yin + $inw / 2}]
    # Cf under the run's lower guard, 3.3 um below the run (its TopMetal1 top plate, csa_out, 1.64
    # um clear of the run's TopMetal1 cover); a metal5 stub joins its bottom plate (in) to the run.
    set cfy [expr {$runb - 3.3 - $half}]
    set cf [device XCf $cfx $cfy]
    lassign [dict get $cf bbox] cfx1 cfy1 cfx2 cfy2

    # XM2, XM4, XM5 (NMOS) and XM3 (PMOS) to the right, each in its ring.
    set m2 [mosring XM2 ptap [expr {$m1x2 + $gap}] $ybase -maxw 40 -gate right]   ;# one row (32 fingers)
    set m4 [mosring XM4 ptap [expr {[lindex [dict get $m2 ring] 2] + $gap}] $ybase -maxw 12 -gate right]
    set m5 [mosring XM5 ptap [expr {[lindex [dict get $m4 ring] 2] + $gap}] $ybase -rows 2 -gate right]
    tie $m5 S
    # XM3: 100 short fingers in many rows; its drain n2 (the CSA's high-impedance node) joins the
    # D columns by vertical metal2 lines (-dlines) instead of a bar across every row's gates.
    set m3 [mosring XM3 ntap [expr {[lindex [dict get $m5 ring] 2] + $gap}] $ybase -maxw 32 -gate right -dlines 1]
    set xend [lindex [dict get $m3 ring] 2]

    # Heights: n2 runs just above the low rings of XM2, XM4, XM5 (across XM3's array). XM3's source
    # is s3 (not vdd): its source resistor XR3 lies flat above XM3's ring, clear of the n2 track's
    # via stacks, its left end joined to the S spine's strap, its right end the vdd stub to the top
    # edge. The vdd track clears every ring and XR3.
    set yn2 [expr {[tcl::mathfunc::max {*}[lmap a [list $m2 $m4 $m5] {lindex [dict get $a ring] 3}]] + 1.5}]
    set m3ring [dict get $m3 ring]
    set r [device XR3 0 0 -orient 90]
    lassign [dict get $r bbox] rx1 ry1 rx2 ry2
    select cell XR3; delete
    set r3 [device XR3 [expr {([lindex $m3ring 0] + [lindex $m3ring 2]) / 2}] \
               [expr {max($yn2, [lindex $m3ring 3]) + 1.2 + ($ry2 - $ry1) / 2}] -orient 90]
    set r3ends [resends $r3]
    set rtop [tcl::mathfunc::max {*}[lmap a [list $q $m2 $m4 $m5 $m3] {lindex [dict get $a ring] 3}] [lindex [dict get $r3 bbox] 3]]
    set yvdd [expr {$rtop + 1.5}]
    set ptop [expr {max($m1y2 + 2.7, $runt + $ss + $sgn + 0.35)}]   ;# top of XQ1's TopMetal1 plate
    set ytop [expr {max($yvdd + 1.5, $ptop + 0.5, [lindex [dict get $rends top] 1] + 2.5)}]

    # --- input net in: base strip, lead, collector, run, stubs, shield ---
    set cl [expr {$m1x1 - 2.2}]                 ;# the collector: left of the guard ring ...
    set cr [expr {$m1x1 - 0.6}]                 ;# ... 0.6 um clear of it
    set ylo [expr {$yin - 1.0}]; set yhi [expr {$yin + 1.0}]
    # the lead (metal2, 0.5 um: the strip widened upward, away from the emitter plate) from the base
    # strip's left end left over both rings into the collector
    rect m2 $cl $by1 [expr {$bx1 + 0.1}] [expr {$by2 + 0.3}]
    # Rf's top end: metal3 into the collector
    lassign [dict get $rends top] rtx rty
    via m2 m3 $rtx $rty
    rect m3 [expr {$rtx - 0.15}] [expr {$rty - 0.15}] $cl [expr {$rty + 0.15}]
    set ylo [expr {min($ylo, $rty - 0.15)}]; set yhi [expr {max($yhi, $rty + 0.15)}]
    # collector: metal2..metal4 on cut arrays, via4 cuts all along it into its metal5, which runs
    # on into the run
    viarect m2 m4 $cl $ylo $cr $yhi
    set shapes [list \
        [list 0 $runb $cr $runt] \
        [list $cl $ylo $cr $yhi] \
        [list [expr {$cfx - 1.0}] [expr {$cfy2 - 0.5}] [expr {$cfx + 1.0}] $yin]]
    shield $shapes $ss $sg {} [list 0 [expr {$ylo - 2.0}] 1e3 1e3] m5 m6
    # round Cf: no guard within 0.3 um of its bottom plate (the stub goes on into it), no cover
    # within 1.64 um of its top plate (csa_out); Cf is a child cell, so only this cell's paint goes
    unrect m5 [expr {$cfx1 - 0.3}] [expr {$cfy1 - 0.3}] [expr {$cfx2 + 0.3}] [expr {$cfy2 + 0.3}]
    rect m5 [expr {$cfx - 1.0}] [expr {$cfy2 - 0.5}] [expr {$cfx + 1.0}] [expr {$cfy2 + 0.3}]
    unrect m6 [expr {$cfx1 - 1.7}] [expr {$cfy1 - 1.7}] [expr {$cfx2 + 1.7}] [expr {$cfy2 + 1.3}]
    viarect m4 m5 $cl $ylo $cr $yhi   ;# after the shield, whose metal5 erase would take the cuts
    # TopMetal1 (vss): the cover of the run, and one plate over the collector, its guards and the
    # whole guard ring; the guard above the run, widened to sgn from the left edge to the
    # collector's guard, carries the vss pin at the left edge: the detector's ground return runs
    # beside the input run into the guards round the collector, through their via5 rows into the
    # plate and down the emitter plate's cut arrays into XQ1's emitter.
    set ctop [expr {$runt + $ss + $sgn}]
    set cbot [expr {$runb - $ss - $sg}]
    rect m5 0 [expr {$runt + $ss}] [expr {$cl - $ss}] $ctop
    rect m6 0 [expr {$cbot - 0.35}] $cl [expr {$ctop + 0.35}]
    rect m6 [expr {$cl - $ss - $sg - 0.35}] [expr {min($m1y1, $ylo - $ss - $sg - 0.3)}] $m1x2 [expr {max($ptop, $yhi + $ss + $sg + 0.35)}]
    # ... its corner by Cf cut back: 1.64 um from Cf's top plate (TM1.b)
    unrect m6 [expr {$cfx1 - 1.7}] [expr {$cfy1 - 1.7}] [expr {$cfx2 + 1.7}] [expr {$cfy2 + 1.3}]
    # the guard ring's top side up to the plate on cut arrays (metal1..TopMetal1): the rings, the
    # bottom vss track and the emitter plate on one metal net with the guards and the vss pin
    viarect m1 m6 [expr {$m1x1 + 0.6}] [expr {$m1y2 - 0.55}] [expr {$m1x2 - 0.6}] [expr {$m1y2 - 0.05}]
    # the emitter plate up to TopMetal1 all along it; a grounded metal3 plate over the base strip
    # and the lead (from the collector's guard to the emitter plate), on via2 rows along the plate
    lassign [dict get $q E] ex1 ey1 ex2 ey2
    viarect m2 m6 [expr {$ex1 + 0.3}] [expr {$ey1 + 0.2}] [expr {$ex2 - 0.3}] [expr {$ey2 - 0.2}]
    rect m3 [expr {$cr + $ss + $sg + 0.3}] [expr {$ey2 - 0.5}] [expr {$bx2 + 0.3}] [expr {$by2 + 0.6}]
    # via5 rows: the collector's left guard (below and above the run) and right guard, and the
    # lower guard's piece left of Cf's stub (which would float otherwise)
    set yS [expr {$cbot + $sg / 2}]; set xL [expr {$cl - $ss - $sg / 2}]; set xR [expr {$cr + $ss + $sg / 2}]
    set gb [expr {$ylo - $ss - $sg + 0.19}]; set gt [expr {$yhi + $ss + $sg - 0.19}]
    viarect m5 m6 [expr {$xL - 0.31}] $gb [expr {$xL + 0.31}] [expr {$yS + 0.31}]
    viarect m5 m6 [expr {$xL - 0.31}] [expr {$runt + $ss + 0.19}] [expr {$xL + 0.31}] $gt
    viarect m5 m6 [expr {$xR - 0.31}] $gb [expr {$xR + 0.31}] $gt
    viarect m5 m6 0.5 [expr {$yS - 0.31}] [expr {$cfx - 1.0 - $ss - 0.19}] [expr {$yS + 0.31}]

    # --- bottom channel: metal4 tracks, metal3 drops ---
    proc track {net x1 x2} {
        variable tracks; variable tw
        set y [dict get $tracks $net]
        rect m4 $x1 [expr {$y - $tw / 2}] $x2 [expr {$y + $tw / 2}]
    }
    # A metal3 drop from p {x y} down to the track of net, via3 there.
    proc drop {p net} {
        variable tracks
        lassign $p x y
        set ty [dict get $tracks $net]
        rect m3 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
        via m3 m4 $x $ty
    }
    # n1: XQ1's collector strip (kit npnbar) -> XM2's source spine. The strip takes a metal2 lead
    # from its lower end down over both rings to the n1 track, widened away from the emitter plate
    # (M2.e), with a cut array there up to the track. n1 carries XQ1's 0.9 mA and is the cascode's
    # source: cut arrays and 0.5 um drops at both ends, the track 0.9 um wide (refchan_csa: single
    # vias, 54 ohm in all, lowered its damping 3 %).
    lassign [npnbar $q C] cx1 cy1 cx2 cy2
    set yt [dict get $tracks n1]
    set xc1 [expr {$cx2 - 0.8}]       ;# near the strip's right end, clear of the ring's vss drop
    rect m2 [expr {$xc1 - 0.3}] [expr {$yt - 0.45}] [expr {$xc1 + 0.3}] $cy2
    viarect m2 m4 [expr {$xc1 - 0.3}] [expr {$yt - 0.45}] [expr {$xc1 + 0.3}] [expr {$yt + 0.45}]
    set p1 [list [expr {$xc1 - 0.3}] $yt]
    set p2 [term $m2 S bottom]
    drop $p2 n1
    lassign [dict get $m2 S] sx1 sy1 sx2 -
    viarect m1 m3 [expr {$sx1 - 0.1}] $sy1 [expr {$sx2 + 0.1}] [expr {$sy1 + 1.0}]
    set xc [lindex $p2 0]
    rect m3 [expr {$xc - 0.25}] [expr {$yt - 0.45}] [expr {$xc + 0.25}] [expr {$sy1 + 1.0}]
    viarect m3 m4 [expr {$xc - 0.25}] [expr {$yt - 0.45}] [expr {$xc + 0.25}] [expr {$yt + 0.45}]
    rect m4 [lindex $p1 0] [expr {$yt - 0.45}] [expr {[lindex $p2 0] + 0.25}] [expr {$yt + 0.45}]
    # csa_out: Rf bottom end, Cf top plate, XM4 source, XM5 drain
    lassign [dict get $rends bot] rbx rby
    via m2 m3 $rbx $rby
    drop [list $rbx $rby] csa_out
    set cs [list $cfx [expr {$cfy1 - 1.4}]]
    via m4 m6 {*}$cs
    rect m6 [expr {$cfx - 0.82}] [lindex $cs 1] [expr {$cfx + 0.82}] [expr {$cfy - 1.0}]
    rect m4 [expr {$cfx - 0.25}] [dict get $tracks csa_out] [expr {$cfx + 0.25}] [lindex $cs 1]
    set p4s [term $m4 S bottom]
    set p5d [term $m5 D bottom]
    drop $p4s csa_out; drop $p5d csa_out
    track csa_out [expr {$cfx - 0.25}] [expr {[lindex $p5d 0] + 0.25}]
    # vss: each NMOS ring's bottom side
    set vx {}
    foreach a [list $q $m2 $m4 $m5] {
        set ring [dict get $a ring]
        set x [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]   ;# clear of the spines at the sides
        drop [ringvia $ring bottom $x] vss
        lappend vx $x
    }
    track vss [expr {[lindex $vx 0] - 0.25}] [expr {[lindex $vx end] + 0.25}]

    # --- top: tracks n2 and vdd (metal4), stubs to the top edge (metal3) ---
    proc up {p y} {
        lassign $p x y0
        rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y
    }
    proc at_track {p y} {
        up $p $y
        via m3 m4 [lindex $p 0] $y
    }
    # n2: XM2's drain and XM4's gate up to the n2 track, which runs on across XM3 and takes each
    # of its drain lines by a via stack (metal2 -> metal4).
    set n2 [list [term $m2 D top] [term $m4 G top]]
    foreach p $n2 { at_track $p $yn2 }
    # every drain line runs on up (metal2, over the upper rows' gate bars and the ring) to the n2
    # track's via stack; a line of a longer row's last column only (105 fingers do not fold evenly)
    # reaches it past the shorter rows' ends
    foreach l [dict get $m3 dlines] {
        rect m2 [expr {[lindex $l 0] - 0.15}] [expr {[lindex $l 1] - 0.2}] [expr {[lindex $l 0] + 0.15}] $yn2
        via m2 m4 [lindex $l 0] $yn2
    }
    rect m4 [expr {[lindex $n2 0 0] - 0.25}] [expr {$yn2 - 0.25}] [expr {[lindex [dict get $m3 dlines] end 0] + 0.25}] [expr {$yn2 + 0.25}]
    set m3ring [dict get $m3 ring]
    # XM3's ring to the vdd track: a stack on its top side midway between two drain lines
    set dls [dict get $m3 dlines]
    set kd [expr {[llength $dls] / 2}]
    set pvdd [list [term $m4 D top] [ringvia $m3ring top [expr {([lindex $dls $kd-1 0] + [lindex $dls $kd 0]) / 2}]]]
    foreach p $pvdd { at_track $p $yvdd }
    # XM3's load current: a metal3 strap over its source spine up to XR3's left end (s3); XR3's
    # right end rises in metal3 to the top edge, where the top cell's wide vdd track takes it, and
    # joins the vdd track here.
    lassign [dict get $r3ends bot] rbx rby
    lassign [dict get $r3ends top] rtx rty
    set s3 [strap $m3 $rby]
    via m2 m3 $rbx $rby
    # XR3 carries XM3's 1 mA: each end takes a via1/via2 cut array along its whole head into a
    # metal3 plate (a single cut and a 0.6 um line were 26 ohm each side against XR3's 575)
    lassign [dict get $r3 heads] h1 h2
    lassign $h1 ha hb hc hd
    viarect m1 m3 [expr {$ha - 0.55}] [expr {$hb + 0.05}] [expr {$ha - 0.05}] [expr {$hd - 0.05}]
    rect m3 [expr {[lindex $s3 0] - 0.3}] [expr {$hb + 0.05}] [expr {$ha - 0.05}] [expr {$hd - 0.05}]
    lassign $h2 ha hb hc hd
    viarect m1 m3 [expr {$hc + 0.05}] [expr {$hb + 0.05}] [expr {$hc + 0.55}] [expr {$hd - 0.05}]
    # (its riser ends 0.3 um left of XM3's gate spine, whose pbias stub rises beside it)
    set hr [expr {min($hc + 2.05, [lindex [dict get $m3 G] 0] - 0.3)}]
    rect m3 [expr {$hc + 0.05}] [expr {$hb + 0.05}] $hr $ytop
    # a band along the top edge takes it left over XR3, where the top cell's 2 um vdd stub meets
    # no stub of the gm-C stage's bus column
    rect m3 [expr {$hc - 9.0}] [expr {$ytop - 1.5}] $hr $ytop
    set rtx [expr {$hc - 8.0}]
    via m3 m4 [expr {($hc + $hr) / 2}] $yvdd
    rect m4 [expr {[lindex $pvdd 0 0] - 0.25}] [expr {$yvdd - 0.25}] [expr {$hc + 1.3}] [expr {$yvdd + 0.25}]
    set svdd [list $rtx $ytop]
    # vss for the top cell's channel track (the other blocks' return): a cut array from the
    # TopMetal1 plate over XQ1 down to metal3 above its guard ring, metal3 on up to the top edge
    lassign [dict get $q E] ex1 - ex2 -
    set svx [expr {($ex1 + $ex2) / 2}]
    viarect m3 m6 [expr {$svx - 1.0}] [expr {$m1y2 + 0.3}] [expr {$svx + 1.0}] [expr {$m1y2 + 2.3}]
    rect m3 [expr {$svx - 0.3}] [expr {$m1y2 + 0.3}] [expr {$svx + 0.3}] $ytop
    set svss [list $svx $ytop]
    # stubs to the top edge: conn points for the top cell
    set stubs [list vcas [term $m2 G top] ibias [term $m5 G top] csa_out [term $m5 D top] \
                   pbias [term $m3 G top]]
    foreach {net p} $stubs {
        up $p $ytop
        conn $net m3 [lindex $p 0] $ytop
    }
    conn vdd m3 [lindex $svdd 0] $ytop
    conn vss m3 [lindex $svss 0] $ytop
    conn in m5 0 $yin
    # inner nets the design's op_sane watches (XQ1's collector, the gain node): on their tracks
    conn n1 m4 $xc1 $yt
    conn n2 m4 [lindex $n2 0 0] $yn2
    # pins (labelled by the top cell): in on the run's end, vss on the widened guard above it,
    # both at x = 0
    variable inpin [list 0 $runb 0.5 $runt]
    variable vsspin [list 0 [expr {$runt + $ss}] 0.5 $ctop]
    variable bbox [list 0 0 $xend $ytop]
}
