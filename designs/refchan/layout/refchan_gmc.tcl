# refchan_gmc: the gm-C stage (subckt refchan_gmc). Sizes come from the netlist.
#
# A column of metal3 bus lines on the right (one per net: csa_out pbias ptat vdd vss vref tail)
# joins the nets the stage shares; vref leaves it on metal4 to the cell's right edge, the nets the
# top cell joins from below end as metal3 stubs on the bottom edge (y = 0), and a 2 um vss stub
# under Cs (conn vss_w) takes the stage's source current down to the channel. Left of the bus,
# bottom up: channel T1 (the vss track, 1.4 um wide), the NMOS row (XMA4, XM6, then XM6's
# degeneration Rz and Rs upright, then XMA3; ptap rings), the PMOS row (XMAT, a gap, XMP, then
# XMP's source resistor XRP and the load RL upright; ntap rings), channel T2 (tracks of the PMOS
# terminals, of the matched pair and of Cc's csa_out), and above T2 the matched pair
# (refchan_gmc_pair) with Cc left of it. Cs (MIM) lies over the right end of both rows.
# s6 and sz are local: XM6's source spine (both ends) to Rz's and Rs's bottom ends by one metal3
# line, Rz's top end by metal3 to a stack at Cs's left edge, Rs's top end on a metal4 line down
# to T1's vss track; sp (XMP's source) is a short T2 track to XRP's top end, XRP's vdd end on
# metal4 straight to the bus (XMP's 200 uA share no path with XMAT's source).
# out (every fF on it slows the channel) is joined locally, with no bus line: XM6's drain (its
# spine's top end) to XMP's (its spine's bottom end) by a short metal4 jumper over the da
# shield's cover; XMP's drain (top end) on out's T2 track, which runs left to the pair's out line
# (metal3) and right to RL's top end; the pair's out line runs on up past the pair's top to out's
# metal4 top line, which runs over the pair's top edge to the cell's right edge (the pin, above
# vref's).
# g (the integrating node: high impedance) is kept short and away from out and the other moving
# nets: XMA4's drain (outer right spine) and XM6's gate (outer left spine) meet across the ring
# gap by a metal3 link; from XM6's gate a single metal3 riser goes straight up through the gap in
# the PMOS row and across T2 into the pair's g line (its outermost one); Cc (a PMOS in
# accumulation: gate g, source, drain and its own n-well csa_out, three rows) sits left of the
# pair, its gate spine's bottom end joined to that line by a short metal3 jog.
# da (the mirror node: XMA3's drain and gate, XMA4's gate, XMA1's drains) touches no channel
# track and no bus line: coupled to vdd, s6 or tail it costs PSRR. The three gate/drain spines'
# top ends rise in metal2 to one metal2 line in the gap between the NMOS and the PMOS row,
# shielded by vss (a metal1 strip under it joined to XM6's ring, a metal2 guard between it and the
# PMOS rings, a metal3 cover over both; all cut round g's riser); one metal3 riser from that line
# straight up, clear of the PMOS rings, across T2 into the pair's da line, which runs between a
# vss line and vref inside the pair (see refchan_gmc_pair).
namespace eval ::refchan_gmc {
    namespace path ::tuvk::lay
    begin refchan_gmc

    variable gap 1.5
    variable t1 {vss 1.0}
    variable order {csa_out pbias ptat vdd vss vref tail}
    variable bus [dict create]   ;# net -> x, set once the devices are placed
    variable reach [dict create] ;# net -> heights where something joins its bus line
    variable pend {}             ;# metal4 joins waiting for the bus x: {net y x}

    # metal3 from p {x y} to height y2, via3 there, metal4 on to the bus line of net.
    proc tobus {p y2 net} {
        lassign $p x y
        rect m3 [expr {$x - 0.15}] [expr {min($y, $y2)}] [expr {$x + 0.15}] [expr {max($y, $y2)}]
        via m3 m4 $x $y2
        busvia $net $y2 $x
    }
    proc busvia {net y x} {
        variable pend
        lappend pend [list $net $y $x]
    }

    # NMOS row: XMA4 and XM6 gate-left so that XMA4's drain and XM6's gate (both g) face each
    # other across one ring gap.
    set nbase [expr {[tcl::mathfunc::max {*}[dict values $t1]] + 2.0}]
    # An upright rppd with its left edge at x and its bottom end's via at height yv: returns the
    # device geo plus ends (resends: bot, top via points) and right (its right edge).
    proc upres {inst x yv} {
        set r [device $inst 0 0]
        lassign [dict get $r bbox] bx1 - bx2 -
        set hb [lindex [dict get $r heads] 0 1]
        select cell $inst; delete
        set r [device $inst [expr {$x - $bx1 + 0.2}] [expr {$yv - ($hb - 0.3)}]]
        dict set r ends [resends $r]
        dict set r right [expr {$x + ($bx2 - $bx1) + 0.4}]
        return $r
    }
    set x 0.0
    foreach {i side} {XMA4 left XM6 left} {
        set a($i) [mosring $i ptap $x $nbase -maxw 14 -gate $side]
        set x [expr {[lindex [dict get $a($i) ring] 2] + $gap}]
    }
    # The stage's degeneration beside XM6 (its source s6 the shortest way): Rz, then Rs, upright
    # right of XM6's ring, their bottom ends level with XM6's source spine's bottom end, joined to
    # it by one metal3 line; Rs's top end on metal4 to the vss bus, Rz's top end (sz) to
    # Cs's top plate by a stack at Cs's left edge (drawn with Cs below).
    set ps6 [term $a(XM6) S bottom]
    set x [expr {$x - $gap + 1.2}]
    set rz [upres XRz $x [lindex $ps6 1]]
    set rs [upres XRs [expr {[dict get $rz right] + 1.0}] [lindex $ps6 1]]
    set x [expr {[dict get $rs right] + 1.2}]
    foreach r [list $rz $rs] { via m2 m3 {*}[dict get $r ends bot] }
    # (a single via is 20 ohm in the extraction, against Rz's 309: Rz's ends take cut arrays
    # along their 4 um heads, XM6's source spine a second stack at its top end)
    lassign [dict get $rz heads] h1 h2
    lassign $h1 ha hb hc hd
    viarect m1 m3 [expr {$ha + 0.05}] [expr {$hb - 0.55}] [expr {$hc - 0.05}] [expr {$hb - 0.05}]
    lassign $h2 ha hb hc hd
    viarect m1 m3 [expr {$ha + 0.05}] [expr {$hd + 0.05}] [expr {$hc - 0.05}] [expr {$hd + 0.55}]
    set ps6t [term $a(XM6) S top]
    rect m3 [expr {[lindex $ps6t 0] - 0.15}] [lindex $ps6 1] [expr {[lindex $ps6t 0] + 0.15}] [lindex $ps6t 1]
    rect m3 [expr {[lindex $ps6 0] - 0.15}] [expr {[lindex $ps6 1] - 0.15}] \
            [expr {[lindex [dict get $rs ends bot] 0] + 0.15}] [expr {[lindex $ps6 1] + 0.15}]
    set a(XMA3) [mosring XMA3 ptap $x $nbase -maxw 14 -gate right]
    set x [expr {[lindex [dict get $a(XMA3) ring] 2] + $gap}]
    lassign [dict get $rs ends top] rsx rsy
    # (metal2 up 1.5 um first: clear of Rz's top end and its metal3 line to Cs), then a metal4
    # line 0.8 um wide straight down to T1's vss track (widened below): the stage's source current
    # returns to vss without a bus line (every ohm there is degeneration: A2 and the high-pass
    # corner)
    rect m2 [expr {$rsx - 0.25}] $rsy [expr {$rsx + 0.25}] [expr {$rsy + 1.5}]
    via m2 m4 $rsx [expr {$rsy + 1.5}]
    rect m4 [expr {$rsx - 0.4}] [expr {[dict get $t1 vss] - 0.5}] [expr {$rsx + 0.4}] [expr {$rsy + 1.75}]
    foreach i {XMA3 XMA4} { tie $a($i) S }
    foreach i {XM6 XMA3 XMA4} {
        set ring [dict get $a($i) ring]
        tobus [ringvia $ring bottom [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]] [dict get $t1 vss] vss
    }
    # g: XMA4 drain -> XM6 gate, metal3 at the spines' bottom ends
    set gd [term $a(XMA4) D bottom]
    set gg [term $a(XM6) G bottom]
    rect m3 [expr {[lindex $gd 0] - 0.15}] [expr {[lindex $gd 1] - 0.15}] [expr {[lindex $gg 0] + 0.15}] [expr {[lindex $gg 1] + 0.15}]
    set ntop [tcl::mathfunc::max {*}[lmap i {XM6 XMA3 XMA4} {lindex [dict get $a($i) ring] 3}]]
    set nright [expr {$x - $gap}]
    # da: XMA4's gate, XMA3's gate and drain (spines' top ends) rise in metal2 to one metal2 line in
    # the gap between the NMOS and the PMOS row, 0.3 um above the rings' top (XM6's, the tallest),
    # the PMOS rings (vdd) 1.5 um away; the riser to the pair leaves it at xda (below).
    set ydl [expr {$ntop + 0.45}]
    set dxs {}
    foreach {i t} {XMA4 G XMA3 G XMA3 D} {
        lassign [dict get $a($i) $t] x1 - x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        if {$t eq "G"} { via m1 m2 $xc [expr {$y2 - 0.3}] }
        rect m2 $x1 [expr {$y2 - 0.3}] $x2 $ydl
        lappend dxs $xc
    }
    set dl1 [expr {[tcl::mathfunc::min {*}$dxs] - 0.15}]
    set dl2 [expr {[tcl::mathfunc::max {*}$dxs] + 0.15}]
    rect m2 $dl1 [expr {$ydl - 0.15}] $dl2 [expr {$ydl + 0.15}]
    # Shield (vss): a metal1 strip under the line, a metal2 guard line between it and the PMOS
    # rings, a metal3 cover over both (and over XMA4's riser, which lies under Cc), joined by via
    # stacks on the guard; strip, guard and cover stop 1.5 um short of g's riser, which crosses the
    # line, and the cover 0.45 um short of da's riser to the pair (drawn with it, below). Right of
    # g's riser the strip joins XM6's ring; left of it the cover takes a stack to XMA4's ring.
    set sy1 [expr {$ntop - 0.3}]; set sy2 [expr {$ntop + 1.45}]; set ygd [expr {$ntop + 1.2}]
    set gx0 [lindex $gg 0]
    rect m1 [expr {$dl1 - 0.15}] $sy1 [expr {$gx0 - 1.5}] $sy2
    rect m1 [expr {$gx0 + 1.5}] $sy1 [expr {$dl2 + 0.15}] $sy2
    rect m2 [expr {$dl1 - 0.15}] [expr {$ygd - 0.15}] [expr {$gx0 - 1.5}] [expr {$ygd + 0.15}]
    rect m2 [expr {$gx0 + 1.5}] [expr {$ygd - 0.15}] [expr {$dl2 + 0.15}] [expr {$ygd + 0.15}]

    # Caps: TopMetal1 stub from the top plate to a stack right of it (height sy above the cap's
    # bottom), joined to the bus on metal4, unless top is "" (the caller joins it); the bottom plate
    # by a via4 in the plate's right margin (height by above the cap's bottom) to the bus, unless
    # bot is "".
    proc cap {inst cx cy top bot sy {by 2.0}} {
        set c [device $inst $cx $cy]
        lassign [dict get $c bbox] x1 y1 x2 y2
        if {$top ne ""} {
            set sx [expr {$x2 + 1.5}]
            set sy [expr {$y1 + $sy}]
            via m4 m6 $sx $sy
            rect m6 [expr {$x2 - 3.0}] [expr {$sy - 0.82}] [expr {$sx + 0.82}] [expr {$sy + 0.82}]
            busvia $top $sy $sx
        }
        if {$bot ne ""} {
            set by [expr {$y1 + $by}]
            via m4 m5 [expr {$x2 - 0.5}] $by
            busvia $bot $by [expr {$x2 - 0.5}]
        }
        return [dict get $c bbox]
    }
    set hs [expr {([dict get [params XCs] w] * 1e6 + 1.2) / 2}]
    set gx [lindex $gg 0]
    # Cs over the right end of the NMOS and PMOS rows, level with the NMOS row's bottom
    set cs [cap XCs [expr {$nright - $hs}] [expr {$nbase + $hs}] "" vss 4.0]
    # Cs's bottom plate (vss) also by a via4 array along its bottom margin and a metal4 plate
    # straight down to T1's vss track
    lassign $cs cx1 cy1 cx2 cy2
    viarect m4 m5 [expr {$cx1 + 3.0}] [expr {$cy1 + 0.05}] [expr {$cx2 - 3.0}] [expr {$cy1 + 0.55}]
    rect m4 [expr {$cx1 + 3.0}] [expr {[dict get $t1 vss] - 0.5}] [expr {$cx2 - 3.0}] [expr {$cy1 + 0.55}]
    lassign [dict get $rz ends top] rzx rzy
    set sx [expr {[lindex $cs 0] - 1.5}]
    via m2 m3 $rzx $rzy
    # (the stack 3.5 um above Rz's top end: clear of Rs's metal4 line to vss)
    set szy [expr {$rzy + 3.5}]
    rect m3 [expr {$rzx - 0.3}] [expr {$rzy - 0.3}] [expr {$sx + 0.3}] [expr {$rzy + 0.3}]
    rect m3 [expr {$sx - 0.35}] [expr {$rzy - 0.3}] [expr {$sx + 0.1}] $szy   ;# (0.26 um from Rs's vss stack)
    viarect m3 m5 [expr {$sx - 0.6}] [expr {$szy - 0.6}] [expr {$sx + 0.6}] [expr {$szy + 0.6}]
    via m5 m6 $sx $szy
    rect m6 [expr {$sx - 0.82}] [expr {$szy - 0.82}] [expr {[lindex $cs 0] + 3.0}] [expr {$szy + 0.82}]

    # PMOS row: XMTP and XMAT under Cc, XMP (its drain is out) right of the g riser and of the
    # pair's join lines above, clear of Cc.
    set x 0.0
    foreach {i w} {XMAT 22 XMP 36} {
        if {$i eq "XMP"} { set x [expr {max($x, $gx + 7.5)}] }   ;# ring clear of the pair's lines (da's riser)
        set a($i) [mosring $i ntap $x [expr {$ntop + $gap + 0.6}] -maxw $w -gate right]
        if {$i eq "XMAT"} { tie $a($i) S }
        set x [expr {[lindex [dict get $a($i) ring] 2] + $gap + 0.6}]
    }
    # XMP's source resistor XRP and the load RL upright right of XMP's ring: XRP's bottom end
    # (vdd) to the bus, its top end (sp) up to T2's sp track, which only runs left to
    # XMP's source spine; RL's top end (out) up to out's T2 track, its bottom end (vref) to the bus.
    set pb [expr {$ntop + $gap + 0.6}]
    set xr0 [expr {[lindex [dict get $a(XMP) ring] 2] + 0.62 + 1.0}]
    set rp [upres XRP $xr0 [expr {$pb + 0.6}]]
    set rl [upres XRL [expr {[dict get $rp right] + 1.0}] [expr {$pb + 2.1}]]
    # XRP's vdd end straight to the vdd bus on metal4 (under RL's lower end): XMP's 200 uA then
    # share no path with XMAT's source (its ring on T2's vdd track), whose vdd must be the PTAT
    # core's (a weak-inversion mirror: 1 mV is 3 % of tail current)
    lassign [dict get $rp ends bot] rpx rpy
    via m2 m4 $rpx $rpy
    busvia vdd $rpy $rpx
    lassign [dict get $rl ends bot] rlx rly
    via m2 m4 $rlx $rly
    busvia vref $rly $rlx
    if {[dict get $rl right] > $nright} { error "refchan_gmc: RL ([dict get $rl right]) past the NMOS row ($nright)" }
    set ptop [tcl::mathfunc::max {*}[lmap i {XMP XMAT} {lindex [dict get $a($i) ring] 3}] \
                  [expr {[lindex [dict get $rp ends top] 1] + 0.5}] [expr {[lindex [dict get $rl ends top] 1] + 0.5}]]
    set t2 [dict create]
    set k 0
    # ptat between pbias and vdd (nets that follow vdd), far from vref and vss
    foreach net {out vref vss csa_out tail sp pbias ptat vdd} { dict set t2 $net [expr {$ptop + 1.6 + 1.0 * $k}]; incr k }
    foreach {i t net} {XMP G pbias XMAT D tail XMAT G ptat} {
        tobus [term $a($i) $t top] [dict get $t2 $net] $net
    }
    set psp [term $a(XMP) S top]
    set ysp [dict get $t2 sp]
    lassign [dict get $rp ends top] rtx rty
    foreach p [list $psp [list $rtx $rty]] {
        lassign $p px py
        if {$px == $rtx} { via m2 m3 $px $py }
        rect m3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $ysp
        via m3 m4 $px $ysp
    }
    rect m4 [expr {[lindex $psp 0] - 0.25}] [expr {$ysp - 0.25}] [expr {$rtx + 0.25}] [expr {$ysp + 0.25}]
    lassign [dict get $rl ends top] rltx rlty
    via m2 m3 $rltx $rlty
    rect m3 [expr {$rltx - 0.15}] $rlty [expr {$rltx + 0.15}] [dict get $t2 out]
    via m3 m4 $rltx [dict get $t2 out]
    # out (see the header): XM6's drain (its spine's top end) joins XMP's (its spine's bottom end)
    # by a metal4 jumper, first straight up over the shield's cover (which screens it from the da
    # line), then across into XMP's ring; XMP's drain (top end) to out's T2 track, which only runs
    # left to the pair's out line.
    set p6 [term $a(XM6) D top]
    set pp [term $a(XMP) D bottom]
    foreach p [list $p6 $pp] { via m3 m4 {*}$p }
    lassign $p6 x6 y6; lassign $pp xp yp
    rect m4 [expr {$x6 - 0.25}] [expr {$y6 - 0.25}] [expr {$x6 + 0.25}] [expr {$yp + 0.25}]
    rect m4 [expr {min($x6, $xp) - 0.25}] [expr {$yp - 0.25}] [expr {max($x6, $xp) + 0.25}] [expr {$yp + 0.25}]
    set pd [term $a(XMP) D top]
    set yo2 [dict get $t2 out]
    rect m3 [expr {[lindex $pd 0] - 0.15}] [lindex $pd 1] [expr {[lindex $pd 0] + 0.15}] $yo2
    via m3 m4 [lindex $pd 0] $yo2
    foreach i {XMP XMAT} {
        set ring [dict get $a($i) ring]
        tobus [ringvia $ring top [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}]] [dict get $t2 vdd] vdd
    }
    set t2top [expr {[tcl::mathfunc::max {*}[dict values $t2]] + 1.0}]

    # The matched pair above T2, its g line straight above XM6's gate spine; its other conns
    # (bottom edge) down to the tracks, g by the riser.
    set py [expr {$t2top + 0.5}]
    draw refchan_gmc_pair
    set pb [place refchan_gmc_pair Xpair [expr {$gx - [lindex [dict get $::tuvk::lay::conns refchan_gmc_pair g] 1]}] $py]
    foreach net {tail vref vdd vss} {
        tobus [lrange [at Xpair $net] 1 2] [dict get $t2 $net] $net
    }
    lassign [at Xpair out] - xo ypo
    rect m3 [expr {$xo - 0.15}] $yo2 [expr {$xo + 0.15}] $ypo
    via m3 m4 $xo $yo2
    rect m4 [expr {min($xo, [lindex $pd 0]) - 0.25}] [expr {$yo2 - 0.25}] [expr {max($xo, [lindex $pd 0], $rltx) + 0.25}] [expr {$yo2 + 0.25}]
    rect m3 [expr {$gx - 0.15}] [lindex $gg 1] [expr {$gx + 0.15}] [lindex [at Xpair g] 2]
    # da: a metal3 riser from the pair's da line straight down across T2 and the PMOS row's gap
    # (XMP's ring starts 7.5 um right of g's riser, 3 um right of this one) to the da line
    lassign [at Xpair da] - xda yda
    if {$xda < [tcl::mathfunc::min {*}$dxs] || $xda > [tcl::mathfunc::max {*}$dxs]} { error "refchan_gmc: da riser misses the da line" }
    via m2 m3 $xda $ydl
    rect m3 [expr {$xda - 0.15}] $ydl [expr {$xda + 0.15}] $yda
    set cx1 [expr {$dl1 - 0.3}]; set cx2 [expr {$dl2 + 0.3}]
    set cuts [lsort -real -index 0 [list [list [expr {$gx - 1.5}] [expr {$gx + 1.5}]] [list [expr {$xda - 0.6}] [expr {$xda + 0.6}]]]]
    set c0 $cx1
    foreach cut [concat $cuts [list [list $cx2 $cx2]]] {
        lassign $cut ca cb
        if {$ca - $c0 > 0.5} {
            rect m3 $c0 [expr {$sy1 - 0.05}] $ca $sy2
            # ties: metal1 -> metal3 stacks on the guard, about every 8 um
            set n [expr {max(1, int(($ca - $c0) / 8.0))}]
            for {set k 0} {$k < $n} {incr k} { via m1 m3 [expr {$c0 + ($ca - $c0) * ($k + 0.5) / $n}] $ygd }
        }
        set c0 $cb
    }
    lassign [dict get $a(XMA4) G] x1 - x2 -
    set ry2 [lindex [dict get $a(XMA4) ring] 3]
    rect m3 [expr {$x1 - 0.45}] [expr {$ry2 - 0.6}] [expr {$x2 + 1.25}] $sy2
    via m1 m3 [expr {$x2 + 0.9}] [expr {$ry2 - 0.3}]   ;# the part left of g's riser: tied to XMA4's ring
    lassign $pb pairx1 - pairx2 pairy2

    # Cc (PMOS in accumulation: gate g, source, drain and n-well csa_out) left of the pair, level
    # with it, in its own ntap ring (net csa_out), folded into three rows, its gate spine on the
    # right: its bottom end joins the pair's g line (metal3) a short way right. Source tied to the
    # ring, drain spine (metal2) to the ring's left side, the ring down to T2's csa_out track.
    set cc [mosring XCc ntap 0.0 $py -rows 3 -gate right]
    set ccr [dict get $cc ring]
    if {[lindex $ccr 2] > $gx - 0.8} { error "refchan_gmc: Cc's ring ([lindex $ccr 2]) reaches g's line ($gx)" }
    tie $cc S
    lassign [dict get $cc D] dx1 dy1 dx2 -
    set yd [expr {$dy1 + 0.3}]
    via m1 m2 [expr {[lindex $ccr 0] + 0.3}] $yd
    rect m2 [expr {[lindex $ccr 0] + 0.3}] [expr {$yd - 0.15}] $dx2 [expr {$yd + 0.15}]
    tobus [ringvia $ccr bottom [expr {([lindex $ccr 0] + [lindex $ccr 2]) / 2}]] [dict get $t2 csa_out] csa_out
    set gc [term $cc G bottom]
    rect m3 [expr {[lindex $gc 0] - 0.15}] [expr {[lindex $gc 1] - 0.15}] [expr {$gx + 0.15}] [expr {[lindex $gc 1] + 0.15}]

    # Bus column right of everything; joins drawn now that its x is known.
    set xb [expr {max($nright, [lindex $cs 2] + 3.0, $pairx2) + 1.0}]
    foreach net $order { dict set bus $net $xb; set xb [expr {$xb + 0.8}] }
    set right [expr {$xb - 0.8 + 0.5}]
    foreach j $pend {
        lassign $j net y x
        set b [dict get $bus $net]
        rect m4 [expr {min($x, $b) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $b) + 0.25}] [expr {$y + 0.25}]
        via m3 m4 $b $y
        dict lappend reach $net $y
    }
    set celltop [expr {max($pairy2, [lindex $cs 3], [lindex $ccr 3] + 0.62) + 0.5 + 2.0}]
    # out: the pair's out line (metal3) runs on up to out's top line (metal4), which goes right
    # over the pair's top edge, past the bus (no bus line for out) to the cell's right edge;
    set yo [expr {$celltop - 1.0}]
    rect m3 [expr {$xo - 0.15}] $ypo [expr {$xo + 0.15}] $yo
    via m3 m4 $xo $yo
    rect m4 [expr {$xo - 0.25}] [expr {$yo - 0.25}] $right [expr {$yo + 0.25}]
    conn out m4 $right $yo
    foreach net $order {
        set b [dict get $bus $net]
        set ys [dict get $reach $net]
        set lo [expr {$net in {csa_out pbias ptat vref vdd vss} ? 0 : [tcl::mathfunc::min {*}$ys] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        if {$net eq "vref"} {
            # to the right edge on metal4 above everything else on the bus, under out's top line
            set y [expr {$celltop - 2.2}]
            set hi [expr {max($hi, $y + 0.25)}]
            via m3 m4 $b $y
            rect m4 [expr {$b - 0.25}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
            conn vref_pin m4 $right $y
        }
        rect m3 [expr {$b - 0.15}] $lo [expr {$b + 0.15}] $hi
        if {$net in {csa_out pbias ptat vref vdd vss}} { conn $net m3 $b 0 }
    }
    # T1's vss track widened (1.4 um) from the left end to the bus, and a 2 um metal3 stub from it
    # to the bottom edge under Cs (conn vss_w): the top cell takes it straight down to the channel's
    # vss track
    set yv [dict get $t1 vss]
    rect m4 0 [expr {$yv - 0.7}] [dict get $bus vss] [expr {$yv + 0.7}]
    set xw [expr {[lindex $cs 2] - 8.0}]
    viarect m3 m4 [expr {$xw - 1.0}] [expr {$yv - 0.7}] [expr {$xw + 1.0}] [expr {$yv + 0.7}]
    rect m3 [expr {$xw - 1.0}] 0 [expr {$xw + 1.0}] [expr {$yv + 0.7}]
    conn vss_w m3 $xw 0
    variable bbox [list 0 0 $right $celltop]
}
