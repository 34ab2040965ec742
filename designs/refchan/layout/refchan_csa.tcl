# refchan_csa: the charge-sensitive amplifier (subckt refchan_csa). Sizes come from the netlist;
# multi-finger devices are folded into rows (kit mosring/mosarray), each in its own tap ring.
#
# Left to right along one row of devices: Cf, Rf (upright), XM1 (input, gate spine on the left,
# inside the closed ptap guard ring), XM2, XM4, XM5 (two rows, as low as XM2 and XM4), XM3 (PMOS
# load, in an n-well ntap ring). Under the row a channel of metal4 tracks (vss, csa_out, n1).
# n2 (XM2's drain, XM4's gate, XM3's drain: the high-impedance node) is kept short and low: XM3's
# drain takes the inner finger columns, joined by vertical metal2 lines through its rows (kit
# mosarray -dlines, no drain bars across the gates), and one metal4 track just above the rings of
# XM2, XM4 and XM5 runs from XM2's drain over XM4's gate into XM3, taking each line by a via stack;
# no other track runs beside it. Above everything the vdd track (XM4's drain to XM3's ring) and
# metal3 stubs up to the cell's top edge for the nets the top cell joins (vcas, pbias, ibias,
# csa_out), vdd and vss as straps over XM3's and XM1's source spines. The input net in runs on
# metal3 from the cell's left edge (the pin) above Cf, Rf and XM1 with stubs down to Cf's bottom
# plate, Rf's top end and XM1's gate spine, all of it between grounded metal3 guards under a
# grounded metal4 cover (kit shield), tied to XM1's ring.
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

    # XM1 in its guard ring, gate spine on the left.
    set m1 [mosring XM1 ptap [expr {$rx + 2.0}] $ybase -maxw 30 -gate left]
    lassign [dict get $m1 ring] m1x1 m1y1 m1x2 m1y2
    tie $m1 S

    # Cf beside Rf, its top level with XM1's ring (short stub from the input run).
    set cfy [expr {$m1y2 - $half}]
    set cf [device XCf $cfx $cfy]
    lassign [dict get $cf bbox] cfx1 cfy1 cfx2 cfy2

    # XM2, XM4, XM5 (NMOS) and XM3 (PMOS) to the right, each in its ring.
    set m2 [mosring XM2 ptap [expr {$m1x2 + $gap}] $ybase -maxw 20 -gate right]
    set m4 [mosring XM4 ptap [expr {[lindex [dict get $m2 ring] 2] + $gap}] $ybase -maxw 12 -gate right]
    set m5 [mosring XM5 ptap [expr {[lindex [dict get $m4 ring] 2] + $gap}] $ybase -rows 2 -gate right]
    tie $m5 S
    # XM3: 100 short fingers in many rows; its drain n2 (the CSA's high-impedance node) joins the
    # D columns by vertical metal2 lines (-dlines) instead of a bar across every row's gates.
    set m3 [mosring XM3 ntap [expr {[lindex [dict get $m5 ring] 2] + $gap}] $ybase -maxw 32 -gate right -dlines 1]
    tie $m3 S
    set xend [lindex [dict get $m3 ring] 2]

    # Heights: the input run clears XM1's ring, Rf and Cf; n2 runs just above the low rings of
    # XM2, XM4, XM5 (across XM3's array), the vdd track clears every ring.
    set rtop [tcl::mathfunc::max {*}[lmap a [list $m1 $m2 $m4 $m5 $m3] {lindex [dict get $a ring] 3}]]
    set yin [expr {max($m1y2, [lindex [dict get $rends top] 1] + 0.5, $cfy2) + 2.0}]
    set yn2 [expr {[tcl::mathfunc::max {*}[lmap a [list $m2 $m4 $m5] {lindex [dict get $a ring] 3}]] + 1.5}]
    set yvdd [expr {$rtop + 1.5}]
    set ytop [expr {max($yvdd, $yin + 0.9) + 1.5}]

    # --- input net in: run, stubs, shield (guard + cover), then its vias ---
    set gx [expr {[lindex [dict get $m1 G] 0] + 0.15}]       ;# gate spine centre
    set gpy [expr {[lindex [dict get $m1 G] 3] - 0.3}]         ;# gate port (top of spine)
    lassign [dict get $rends top] rtx rty
    set cvy [expr {$cfy2 - 1.2}]                                ;# Cf bottom-plate stack
    set h 0.15
    set shapes [list \
        [list 0 [expr {$yin - $h}] [expr {$gx + $h}] [expr {$yin + $h}]] \
        [list [expr {$gx - $h}] $gpy [expr {$gx + $h}] $yin] \
        [list [expr {$rtx - $h}] $rty [expr {$rtx + $h}] $yin] \
        [list [expr {$cfx - $h}] $cvy [expr {$cfx + $h}] $yin] \
        [list [expr {$gx - 0.25}] [expr {$gpy - 0.25}] [expr {$gx + 0.25}] [expr {$gpy + 0.25}]] \
        [list [expr {$rtx - 0.25}] [expr {$rty - 0.25}] [expr {$rtx + 0.25}] [expr {$rty + 0.25}]] \
        [list [expr {$cfx - 0.25}] [expr {$cvy - 0.25}] [expr {$cfx + 0.25}] [expr {$cvy + 0.25}]]]
    set holes [list [list [expr {$cfx - 0.25}] [expr {$cvy - 0.25}] [expr {$cfx + 0.25}] [expr {$cvy + 0.25}]]]
    shield $shapes 0.4 0.5 $holes [list 0 0 1e3 1e3]
    # grounded metal3 over the gate spine (metal1, net in) below its port
    lassign [dict get $m1 G] a b c d
    rect m3 [expr {$a - 0.1}] [expr {$b + 0.5}] [expr {$c + 0.1}] [expr {$gpy - 0.25 - 0.45}]
    # guard and cover to XM1's ring (vss) where the gate stub crosses the ring's top side
    set gy [expr {$yin + $h + 0.4 + 0.25}]
    foreach x [list 0.6 [expr {$gx + 0.8}]] { via m3 m4 $x $gy }
    ringvia [dict get $m1 ring] top [expr {$gx + 0.8}]
    via m3 m4 [expr {$gx + 0.8}] [expr {$m1y2 - 0.3}]
    # the net's own vias
    term $m1 G top
    via m2 m3 $rtx $rty
    via m3 m5 $cfx $cvy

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
    foreach l [dict get $m3 dlines] { via m2 m4 [lindex $l 0] $yn2 }
    rect m4 [expr {[lindex $n2 0 0] - 0.25}] [expr {$yn2 - 0.25}] [expr {[lindex [dict get $m3 dlines] end 0] + 0.25}] [expr {$yn2 + 0.25}]
    set pvdd [list [term $m4 D top] [ringvia [dict get $m3 ring] top [expr {([lindex [dict get $m3 ring] 0] + $xend) / 2}]]]
    foreach p $pvdd { at_track $p $yvdd }
    rect m4 [expr {[lindex $pvdd 0 0] - 0.25}] [expr {$yvdd - 0.25}] [expr {[lindex $pvdd end 0] + 0.25}] [expr {$yvdd + 0.25}]
    # Supplies of the two big currents (XM3's load current, XM1's source current): metal3 straps
    # over their source spines straight up to the top edge, where the top cell's wide supply
    # tracks take them; the vdd track joins XM3's strap on its way.
    set svdd [strap $m3 $ytop]
    via m3 m4 [lindex $svdd 0] $yvdd
    set svss [strap $m1 $ytop]
    # stubs to the top edge: conn points for the top cell
    set stubs [list vcas [term $m2 G top] ibias [term $m5 G top] csa_out [term $m5 D top] \
                   pbias [term $m3 G top]]
    foreach {net p} $stubs {
        up $p $ytop
        conn $net m3 [lindex $p 0] $ytop
    }
    conn vdd m3 [lindex $svdd 0] $ytop
    conn vss m3 [lindex $svss 0] $ytop
    conn in m3 0 $yin
    variable bbox [list 0 0 $xend $ytop]
}
