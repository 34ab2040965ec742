# refchan_csa: the charge-sensitive amplifier (subckt refchan_csa). Sizes come from the netlist;
# multi-finger devices are folded into rows (kit mosring/mosarray), each in its own tap ring.
#
# Left to right along one row of devices: Cf, Rf (upright), XM1 (input, two rows, gate spine on
# the left, inside the closed ptap guard ring), a source bar, XM2, XM4, XM5 (two rows, as low as
# XM2 and XM4), XM3 (PMOS load, in an n-well ntap ring) with its source resistor XR3 lying flat
# above it (its ends on cut arrays and metal3 plates: XM3's 1 mA; the vdd end by a band along the
# top edge to the top cell's 2 um vdd stub). Under the row a channel of metal4 tracks (vss, csa_out,
# n1). n2 (XM2's drain, XM4's gate, XM3's drain: the high-impedance node) is kept short and low:
# XM3's drain takes the inner finger columns, joined by vertical metal2 lines through its rows (kit
# mosarray -dlines, no drain bars across the gates), and one metal4 track just above the rings of
# XM2, XM4 and XM5 runs from XM2's drain over XM4's gate into XM3, taking each line by a via stack;
# no other track runs beside it. Above everything the vdd track (XM4's drain to XM3's ring) and
# metal3 stubs up to the cell's top edge for the nets the top cell joins (vcas, pbias, ibias,
# csa_out, vss), vdd as a strap over XM3's source spine.
# The input loop (the detector sits between pins in and vss, both on the cell's left edge next to
# XM1) is kept low-ohmic (about 2 ohm each side in the extraction) without adding metal over XM1's
# fingers (its drain n1 would pay): XM1's rows are fed from their ends. Gate: each row's gate bar
# widened upward, the gate spine widened and covered all along by via1..via4 cut arrays into a
# collector (metal2..metal5) beside it; from the collector a 4 um metal5 run at the height of the
# middle row goes to the left edge (pin in), with a metal5 stub down to Cf's bottom plate (in) and
# a metal3 stub from Rf's top end. Source: each row's source bus widened downward and run on in
# metal1 under the drain spine through the ring to a source bar right of the ring (cut arrays
# metal1..TopMetal1 all along it); TopMetal1 bands (over the collector, across the top of XM1,
# across its middle row, down the source bar) join it to the guards. The run and the collector lie
# between grounded metal5 guards under a grounded TopMetal1 cover (kit shield); the guard above the
# run, widened to 4 um, carries the vss pin at the left edge, so the detector's ground return runs
# beside its input. Cf's top plate (csa_out) keeps 1.64 um from the cover.
namespace eval ::refchan_csa {
    namespace path ::tuvk::lay
    begin refchan_csa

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

    # XM1 in its guard ring, gate spine on the left; rows spaced for the widened gate bars and
    # source buses.
    set m1 [mosring XM1 ptap [expr {$rx + 2.0}] $ybase -rows 2 -gate left -rowgap 0.8]
    lassign [dict get $m1 ring] m1x1 m1y1 m1x2 m1y2
    tie $m1 S

    # The input run (metal5, inw wide) from the left edge to XM1's gate collector at the height of
    # XM1's middle row of gates (the collector then reaches every row over the shortest length);
    # its guards (metal5, width sg at spacing ss) and TopMetal1 cover.
    variable inw 4.0
    set ss 0.6; set sg 1.0
    set sgn 4.0           ;# the guard above the run, widened: the detector's ground return (pin vss)
    lassign [lindex [dict get $m1 gbars] [expr {([llength [dict get $m1 gbars]] - 1) / 2}]] - gy1 - gy2
    set yin [expr {($gy1 + $gy2 + 0.44) / 2}]
    set runb [expr {$yin - $inw / 2}]
    set runt [expr {$yin + $inw / 2}]
    # Cf under the run's lower guard, 3.3 um below the run (its TopMetal1 top plate, csa_out, 1.64
    # um clear of the run's TopMetal1 cover); a metal5 stub joins its bottom plate (in) to the run.
    set cfy [expr {$runb - 3.3 - $half}]
    set cf [device XCf $cfx $cfy]
    lassign [dict get $cf bbox] cfx1 cfy1 cfx2 cfy2

    # XM2, XM4, XM5 (NMOS) and XM3 (PMOS) to the right, each in its ring.
    set m2 [mosring XM2 ptap [expr {$m1x2 + $gap + 3.0}] $ybase -maxw 20 -gate right]   ;# room for XM1's source bar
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
    set rtop [tcl::mathfunc::max {*}[lmap a [list $m1 $m2 $m4 $m5 $m3] {lindex [dict get $a ring] 3}] [lindex [dict get $r3 bbox] 3]]
    set yvdd [expr {$rtop + 1.5}]
    set ptop [expr {max($m1y2 + 2.7, $runt + $ss + $sgn + 0.35)}]   ;# top of XM1's TopMetal1 plate
    # (XM1 in two rows is lower than Rf, whose top end and its shield set the top edge)
    set ytop [expr {max($yvdd + 1.5, $ptop + 0.5, [lindex [dict get $rends top] 1] + 2.5)}]

    # --- input net in: XM1's gate feed, collector, run, stubs, shield ---
    # XM1's rows are fed from their ends, so nothing is added over the fingers (drain n1 keeps its
    # capacitance): every row's gate bar (metal1, 0.16 um) widened upward to 0.6 um, fed from the
    # gate spine, which is widened to 0.55 um and carries a via1..via3 cut array all along it into
    # the collector (metal2..metal4, then via4 into metal5); every row's source bus widened downward
    # to 0.6 um and run on in metal1 under the drain spine through the ring's right side to a
    # vertical bar (metal1 from the ring to 1.6 um right of it, cut arrays up to TopMetal1 all along
    # its outer 1 um, 1.6 um clear of the drain spine) that takes the source current up.
    lassign [dict get $m1 G] gs1 gsy1 gs2 gsy2
    set xl [expr {$gs1 + 0.75}]                 ;# the rows' left edge (first column's metal1)
    set cl [expr {$m1x1 - 0.4}]                 ;# the collector: over the ring's left side ...
    set cr [expr {$xl - 0.55}]                  ;# ... to the gate spine (clear of the D pads)
    foreach gb [dict get $m1 gbars] {
        lassign $gb x1 y1 x2 y2
        rect m1 $x1 $y1 $x2 [expr {$y2 + 0.44}]
    }
    rect m1 [expr {$xl - 1.0}] $gsy1 $gs2 $gsy2
    viarect m1 m4 [expr {$xl - 1.0}] $gsy1 $cr $gsy2
    set ylo $gsy1; set yhi $gsy2
    set sb1 [expr {$m1x2 + 0.6}]                ;# the source bar (metal2 up): 1.6 um from the drain spine
    set sb2 [expr {$sb1 + 1.0}]
    foreach sb [dict get $m1 sbars] {
        lassign $sb x1 y1 x2 y2
        rect m1 $x1 [expr {$y1 - 0.3}] $m1x2 $y2
    }
    rect m1 [expr {$m1x2 - 0.3}] [expr {$m1y1 + 0.05}] $sb2 [expr {$m1y2 - 0.05}]
    viarect m1 m5 $sb1 [expr {$m1y1 + 0.6}] $sb2 [expr {$m1y2 - 0.6}]
    viarect m5 m6 $sb1 [expr {$m1y1 + 0.6}] $sb2 [expr {$m1y2 - 0.6}]
    # Rf's top end: metal3 into the collector
    lassign [dict get $rends top] rtx rty
    via m2 m3 $rtx $rty
    rect m3 [expr {$rtx - 0.15}] [expr {$rty - 0.15}] $cl [expr {$rty + 0.15}]
    set ylo [expr {min($ylo, $rty - 0.15)}]; set yhi [expr {max($yhi, $rty + 0.15)}]
    # collector: metal2..metal4 over the rows' span, via4 cuts all along it into its metal5, which
    # runs on up into the run
    foreach l {m2 m3 m4} { rect $l $cl $ylo $cr $yhi }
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
    # TopMetal1 (vss): the cover of the run, a band over the collector and its guards (0.35 um
    # past them, room for the via5 rows that join the guards to it), one across the top of XM1's
    # ring and one down the source bar. The guard above the run, widened to sgn from the left edge
    # to the collector's guard, carries the vss pin at the left edge: the detector's ground return
    # runs beside the input run into the guards round the collector, through their via5 rows and
    # the TopMetal1 bands to the source bar. Not lower on purpose: with less than 1 ohm between a
    # pin and a merged multi-finger terminal, kit/phys/reduce.tcl (rule 6, which takes the tied
    # node <net>.tK.m for a pin name) drops the pin's name and the pin floats in the netlist.
    set ctop [expr {$runt + $ss + $sgn}]
    set cbot [expr {$runb - $ss - $sg}]
    rect m5 0 [expr {$runt + $ss}] [expr {$cl - $ss}] $ctop
    rect m6 0 [expr {$cbot - 0.35}] $cl [expr {$ctop + 0.35}]
    rect m6 [expr {$cl - $ss - $sg - 0.35}] [expr {min($m1y1, $ylo - $ss - $sg - 0.3)}] [expr {$cr + $ss + $sg + 0.35}] [expr {max($ptop, $yhi + $ss + $sg + 0.35)}]
    rect m6 [expr {$cl - $ss - $sg - 0.35}] [expr {$m1y2 - 0.3}] [expr {$sb2 + 0.3}] $ptop
    rect m6 [expr {$sb1 - 0.32}] [expr {$m1y1 + 0.2}] [expr {$sb2 + 0.32}] $ptop
    # one more TopMetal1 band straight across XM1 at the middle row's source bus, a short way
    # from the collector's guards to the source bar
    lassign [lindex [dict get $m1 sbars] [expr {[llength [dict get $m1 sbars]] / 2}]] - by1 - by2
    rect m6 [expr {$cl - $ss - $sg - 0.35}] [expr {$by1 - 0.3 - 1.0}] $sb2 [expr {$by1 - 0.3 + 0.64}]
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
    # n1: XM1 drain spine -> XM2 source spine
    set p1 [term $m1 D bottom]
    set p2 [term $m2 S bottom]
    drop $p1 n1; drop $p2 n1
    track n1 [expr {[lindex $p1 0] - 0.25}] [expr {[lindex $p2 0] + 0.25}]
    # n1 carries XM1's 1 mA and is the cascode's source: single vias (20 ohm each in the
    # extraction, 54 ohm in all) lowered the CSA's damping 3 %. Cut arrays over both spines'
    # bottom extensions, drops 0.5 um wide, the track 0.9 um wide with two cuts at each drop.
    set yt [dict get $tracks n1]
    foreach {arr t lo} [list $m1 D m2 $m2 S m1] p [list $p1 $p2] {
        lassign [dict get $arr $t] sx1 sy1 sx2 -
        viarect $lo m3 [expr {$sx1 - 0.1}] $sy1 [expr {$sx2 + 0.1}] [expr {$sy1 + 1.0}]
        set xc [lindex $p 0]
        rect m3 [expr {$xc - 0.25}] [expr {$yt - 0.45}] [expr {$xc + 0.25}] [expr {$sy1 + 1.0}]
        viarect m3 m4 [expr {$xc - 0.25}] [expr {$yt - 0.45}] [expr {$xc + 0.25}] [expr {$yt + 0.45}]
    }
    rect m4 [expr {[lindex $p1 0] - 0.25}] [expr {$yt - 0.45}] [expr {[lindex $p2 0] + 0.25}] [expr {$yt + 0.45}]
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
    foreach a [list $m1 $m2 $m4 $m5] {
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
    rect m3 [expr {$hc + 0.05}] [expr {$hb + 0.05}] [expr {$hc + 2.05}] $ytop
    # a band along the top edge takes it left over XR3, where the top cell's 2 um vdd stub meets
    # no stub of the gm-C stage's bus column
    rect m3 [expr {$hc - 9.0}] [expr {$ytop - 1.5}] [expr {$hc + 2.05}] $ytop
    set rtx [expr {$hc - 8.0}]
    via m3 m4 [expr {$hc + 1.05}] $yvdd
    rect m4 [expr {[lindex $pvdd 0 0] - 0.25}] [expr {$yvdd - 0.25}] [expr {$hc + 1.3}] [expr {$yvdd + 0.25}]
    set svdd [list $rtx $ytop]
    # vss for the top cell's channel track (the other blocks' return): a cut array from the
    # TopMetal1 band across XM1's top down to metal3 above XM1's source spine, metal3 on up to the
    # top edge
    set svx [expr {([lindex [dict get $m1 S] 0] + [lindex [dict get $m1 S] 2]) / 2}]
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
    # pins (labelled by the top cell): in on the run's end, vss on the widened guard above it,
    # both at x = 0
    variable inpin [list 0 $runb 0.5 $runt]
    variable vsspin [list 0 [expr {$runt + $ss}] 0.5 $ctop]
    variable bbox [list 0 0 $xend $ytop]
}
