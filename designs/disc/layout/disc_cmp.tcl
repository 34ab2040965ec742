# disc_cmp: the comparator (subckt disc_cmp), placed and routed by hand so that every fast node
# carries a few fF of wiring (the generic scheme of disc_lib.tcl left 15-35 fF on each: extracted
# delay at 3 fC 4.4 ns at tt against 1.9 ns in the schematic). Bottom up:
# - the tails XMT1 XMT2 XMT3 in one row, gates down to nb, drains and sources up to their tracks;
# - tracks vss t3 t2 t1 o2 o1 (metal2; o1 and o2 1.5 um apart, their coupling counts twice);
# - the input pair XM1 (A) / XM2 (B), single fingers A B B A B A A B (both centroids at the row's
#   centre) in a closed ptap ring (design.tcl guarded), drains and sources down to o1 o2 t1, gates
#   up to in and vref; stage 2 (XM3 XM4) beside the ring, gates down to o1 o2, drains up to p1 p2;
#   then the loads RL1 RL2 (lower heads on o1 o2) and RL3 RL4 (lower heads on p1 p2) standing up;
# - the OTA's input pair and mirrors as four stacks of one NMOS finger (gate on top) under one PMOS
#   finger (gate at the bottom): each stack's drains joined by a metal1 line beside its gates, the
#   gate nets on short metal2 lines in the channel between the two rows (one height per net);
# - the OTA output c3 and the inverters, the nodes the 3 fC delay is most sensitive to (extracted,
#   ss: 0.1 ns per fF on c3): the output pair XNO (two fingers, gates at the bottom) under XPO
#   (gates on top) with their shared middle diffusion as the drain, so c3 is one metal1 line
#   between them; the inverters as stacks beside it, gates joined straight across; c3, c4 and hit
#   run in metal1 at one height across a channel that holds only the vss and vdd lines.
# The pins join the block's metal3 columns (disc.tcl gives in, o1, vref and o2 theirs over the
# pair; hit's column is put right of the last inverter here).
namespace eval ::disc_cmp {
    namespace path {::tuvk::lay ::disclay}
    begin disc_cmp
    set pm [portmap disc Xcmp]
    variable cols [dict create]
    dict for {p n} $pm { dict set cols $p [dict get $::disclay::gcols $n] }
    variable marks [dict create]   ;# "net y" -> xs joined on that metal2 track
    variable span [dict create]    ;# port -> {lowest highest} y where it joins its column

    # A device finger or row centred at x, y; its geometry (kit device dict).
    proc fet {inst x y args} { return [device $inst $x $y {*}$args] }
    # Offset from a device's centre to the centre of its gate contact (trial placement).
    proc gateoff {inst args} {
        set g [device $inst 0 0 -name trial_g {*}$args]
        lassign [lindex [dict get $g G] 0] - a - b
        select cell trial_g
        delete
        return [expr {($a + $b) / 2}]
    }
    # Record x on the metal2 track of net at height y (the track spans its marks).
    proc mark {net y x} {
        variable marks
        dict lappend marks [list $net [format %.3f $y]] $x
    }
    # A metal1 stub from (x, y) to the track of net at height yt, via1 there.
    proc stub {net x y yt {w 0.26}} {
        rect m1 [expr {$x - $w / 2}] [expr {min($y, $yt)}] [expr {$x + $w / 2}] [expr {max($y, $yt)}]
        via m1 m2 $x $yt
        mark $net $yt $x
    }
    # Every contact column of terminal t (S or D) of geometry g stubbed to net's track at yt.
    proc cols2 {g t net yt} {
        foreach c [dict get $g $t] {
            lassign $c x1 y1 x2 y2
            stub $net [expr {($x1 + $x2) / 2}] [expr {$yt < $y1 ? $y1 : $y2}] $yt
        }
    }
    # The gate contacts of g joined in metal1 and stubbed at their middle to net's track at yt.
    proc gate2 {g net yt} {
        set gl [lsort -real -index 0 [dict get $g G]]
        lassign [lindex $gl 0] x1 y1 - y2
        set x2 [lindex $gl end 2]
        rect m1 $x1 $y1 $x2 $y2
        stub $net [expr {($x1 + $x2) / 2}] [expr {$yt < $y1 ? $y1 : $y2}] $yt 0.3
    }
    # A metal3 link at x between two metal2 tracks of one net.
    proc link {net x y1 y2} {
        via m2 m3 $x $y1
        via m2 m3 $x $y2
        rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
        mark $net $y1 $x
        mark $net $y2 $x
    }
    # A port joined to its block column at height y on the net's track (via2, the column's pad).
    proc port {p y} {
        variable cols
        variable span
        set x [dict get $cols $p]
        via m2 m3 $x $y
        mark $p $y $x
        conn $p m3 $x $y
        if {[dict exists $span $p]} {
            lassign [dict get $span $p] a b
            dict set span $p [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
        } else {
            dict set span $p [list $y $y]
        }
    }
    # A tap strip (ptap, or ntap) from x1 to x2 centred at y, contacts every 0.9 um, metal1 on it.
    proc strip {kind x1 x2 y} {
        lassign [dict get {ptap {hvpsd hvpsc} ntap {hvnsd hvnsc}} $kind] diff cont
        rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.9}]} {
            rect $cont [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # A ptap 0.6 um wide at x from y1 to y2, contacted, its metal1 stubbed up to the vss track at yv.
    proc vtap {x y1 y2 yv} {
        rect hvpsd $x $y1 [expr {$x + 0.6}] $y2
        rect hvpsc [expr {$x + 0.17}] [expr {$y1 + 0.17}] [expr {$x + 0.43}] [expr {$y2 - 0.17}]
        rect m1 [expr {$x + 0.05}] $y1 [expr {$x + 0.55}] $y2
        stub vss [expr {$x + 0.3}] $y2 $yv 0.3
    }

    # ---------------------------------------------------------------- heights
    set nbY 0.8                    ;# tails' gate track
    set gT [gateoff XMT1 topc 0 botc 1 nf 1]
    set hT 4.55                    ;# tail device height (w 4 um)
    set yT [expr {$nbY + 0.8 + $hT / 2}]
    set vssY [expr {$yT + $hT / 2 + 0.8}]
    set t3Y [expr {$vssY + 0.9}]
    set t2Y [expr {$t3Y + 0.9}]
    set t1Y [expr {$t2Y + 0.9}]
    set o2Y [expr {$t1Y + 0.9}]
    set o1Y [expr {$o2Y + 1.5}]
    set ringB [expr {$o1Y + 0.6}]  ;# ring's outer bottom edge
    set hP 5.55                    ;# pair finger height (w 5 um)
    set rowB [expr {$ringB + 0.9}]
    set yc [expr {$rowB + $hP / 2}]
    set rowT [expr {$rowB + $hP}]
    set ringT [expr {$rowT + 0.9}]
    set inY [expr {$ringT + 0.6}]
    set vrefY [expr {$inY + 0.9}]
    # channel levels over stage 2 and the OTA
    set L {}
    for {set k 0} {$k < 5} {incr k} { lappend L [expr {$rowT + 0.8 + 0.9 * $k}] }
    # p1 and p2 one height apart (their coupling counts twice); a3 over the OTA and t2 over stage 2
    # share the height between them (their spans do not meet)
    lassign $L p1Y t2uY p2Y a2Y a1Y
    set a3Y $t2uY

    # ---------------------------------------------------------------- input pair in its ring
    set ringL 1.0
    set pitch 2.68
    set x0 [expr {$ringL + 0.6 + 1.0 + 0.84}]
    set ia 0; set ib 0; set k 0
    foreach s {A B B A B A A B} {
        set x [expr {$x0 + $pitch * $k}]
        if {$s eq "A"} {
            set g [fet XM1 $x $yc -name XM1_r$ia nf 1 topc 1 botc 0]; incr ia
            set dn o1; set dy $o1Y; set gn in; set gy $inY
        } else {
            set g [fet XM2 $x $yc -name XM2_r$ib nf 1 topc 1 botc 0]; incr ib
            set dn o2; set dy $o2Y; set gn vref; set gy $vrefY
        }
        cols2 $g D $dn $dy
        cols2 $g S t1 $t1Y
        gate2 $g $gn $gy
        lappend spots [expr {$x + $pitch / 2}]
        incr k
    }
    set ringR [expr {$x0 + $pitch * 7 + 0.84 + 1.0}]
    # ring: diffusion all round; the sides full taps, the top and bottom contacted between fingers
    # only (the stubs cross there in metal1)
    foreach {a b} [list $ringB [expr {$ringB + 0.6}] [expr {$ringT - 0.6}] $ringT] {
        rect hvpsd $ringL $a [expr {$ringR + 0.6}] $b
        foreach xm [lrange $spots 0 end-1] {
            rect hvpsc [expr {$xm - 0.13}] [expr {$a + 0.17}] [expr {$xm + 0.13}] [expr {$b - 0.17}]
            rect m1 [expr {$xm - 0.15}] $a [expr {$xm + 0.15}] $b
        }
    }
    foreach xs [list $ringL $ringR] {
        rect hvpsd $xs $ringB [expr {$xs + 0.6}] $ringT
        rect hvpsc [expr {$xs + 0.17}] [expr {$ringB + 0.17}] [expr {$xs + 0.43}] [expr {$ringT - 0.17}]
        rect m1 [expr {$xs + 0.05}] $ringB [expr {$xs + 0.55}] $ringT
    }
    # the ring's left side down to vss
    stub vss [expr {$ringL + 0.3}] $ringB $vssY 0.3
    port in $inY
    port vref $vrefY
    port o1 $o1Y
    port o2 $o2Y

    # ---------------------------------------------------------------- tails
    set x [expr {$ringL + 0.6 + 1.0}]
    vtap $ringL [expr {$yT - $hT / 2}] [expr {$yT + $hT / 2}] $vssY
    foreach {inst tn ty} [list XMT1 t1 $t1Y XMT2 t2 $t2Y XMT3 t3 $t3Y] {
        set nf [expr {int([getdef [params $inst] m 1])}]
        set g [fet $inst 0 0 -name ${inst}_trial nf $nf topc 0 botc 1 conn_gates 1]
        lassign [dict get $g bbox] bx1 - bx2 -
        select cell ${inst}_trial
        delete
        set g [fet $inst [expr {$x - $bx1}] $yT nf $nf topc 0 botc 1 conn_gates 1]
        cols2 $g D $tn $ty
        cols2 $g S vss $vssY
        gate2 $g nb $nbY
        set x [expr {$x + $bx2 - $bx1 + 1.0}]
    }
    vtap $x [expr {$yT - $hT / 2}] [expr {$yT + $hT / 2}] $vssY
    # ---------------------------------------------------------------- stage 2
    set x [expr {$ringR + 0.6 + 1.0 + 1.03}]
    foreach {inst gn gy dn dy} [list XM3 o1 $o1Y p1 $p1Y XM4 o2 $o2Y p2 $p2Y] {
        set g [fet $inst $x $yc topc 0 botc 1 conn_gates 1]
        cols2 $g D $dn $dy
        cols2 $g S t2 $t2uY
        gate2 $g $gn $gy
        lappend s2x $x
        set x [expr {$x + 2.06 + 1.0}]
    }
    link t2 [expr {([lindex $s2x 0] + [lindex $s2x 1]) / 2}] $t2Y $t2uY

    # ---------------------------------------------------------------- loads, standing up
    set x [expr {$x - 1.03 + 0.25}]
    set rtop {}
    foreach {inst net ny} [list XRL1 o1 $o1Y XRL2 o2 $o2Y XRL3 p1 $p1Y XRL4 p2 $p2Y] {
        set len [dict get [params $inst] l]
        set h [expr {$len * 1e6 + 0.86}]
        # lower head just above the highest track it must reach (o1, or p2)
        set yb [expr {$net in {o1 o2} ? $o1Y + 0.55 : $p2Y + 0.55}]
        set g [fet $inst $x [expr {$yb + $h / 2}]]
        lassign [lsort -real -index 1 [dict get $g heads]] h1 h2
        foreach hd [list $h1 $h2] {
            lassign $hd a b c d
            rect m1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
        }
        lassign $h1 a b c d
        stub $net [expr {($a + $c) / 2}] $b $ny 0.3
        lassign $h2 a b c d
        set vy [expr {$d + 0.55}]
        stub vdd [expr {($a + $c) / 2}] $d $vy 0.3
        lappend rtop $vy
        set x [expr {$x + 1.5}]
    }

    # ---------------------------------------------------------------- OTA: input pair and mirrors
    # stacks: NMOS finger, PMOS finger, what the NMOS gate joins (a net's channel line, or 'diode'
    # to its own drains), the PMOS gate likewise, the drains' net, the NMOS source net
    set stacks {
        {XM5 XPA1 p1 diode a1 t3}
        {XM6 XPA2 p2 diode a2 t3}
        {XNA XPB diode a1 a3 vss}
        {XNA XPB diode a1 a3 vss}
    }
    set level [dict create p1 $p1Y p2 $p2Y a3 $a3Y a2 $a2Y a1 $a1Y]
    set ngY [expr {$p1Y - 0.7}]    ;# NMOS gate contacts
    set pgY [expr {$a1Y + 0.7}]    ;# PMOS gate contacts
    set x [expr {$x + 1.5}]
    set xs0 $x
    set nlow 1e9; set phigh -1e9
    variable fingers [dict create]
    set nsrc {}; set psrc {}; set pbox {}
    # One finger of inst (named <inst>_r<k> when the instance has several) at x with its gate
    # contact centred at height gy; opts: generator options. Returns its geometry.
    proc finger {inst x gy opts} {
        variable fingers
        dict incr fingers $inst
        set p [params $inst]
        set nm $inst
        if {[getdef $p m 1] * [getdef $p ng 1] > 1} { set nm ${inst}_r[expr {[dict get $fingers $inst] - 1}] }
        set off [gateoff $inst {*}$opts]
        return [fet $inst $x [expr {$gy - $off}] -name $nm {*}$opts]
    }
    # A metal1 line from a contact column at x (its end at y0, the column's metal1 reaching 0.045
    # um past it) to height y1, 0.06 um off the column's axis on side (-1 left, +1 right, away
    # from a gate contact beside it), full width over the column's end.
    proc oline {x y0 y1 side} {
        set a [expr {$x + $side * 0.06}]
        set s [expr {$y1 > $y0 ? 1 : -1}]
        rect m1 [expr {$a - 0.08}] [expr {$y0 - $s * 0.3}] [expr {$a + 0.08}] $y1
        rect m1 [expr {min($a - 0.08, $x - 0.09)}] [expr {$y0 - $s * 0.3}] [expr {max($a + 0.08, $x + 0.09)}] [expr {$y0 + $s * 0.045}]
    }
    foreach st $stacks {
        lassign $st ni pi ng pg dn sn
        set gn [finger $ni $x $ngY {nf 1 topc 1 botc 0}]
        set gp [finger $pi $x $pgY {nf 1 topc 0 botc 1}]
        lassign [lindex [dict get $gn D] 0] dx1 - dx2 ndtop
        lassign [lindex [dict get $gp D] 0] - pdbot - -
        set xd [expr {($dx1 + $dx2) / 2}]
        # drains joined beside the gates
        oline $xd $ndtop [expr {($ndtop + $pdbot) / 2}] -1
        oline $xd $pdbot [expr {($ndtop + $pdbot) / 2}] -1
        lassign [lindex [dict get $gn G] 0] gx1 gny1 gx2 gny2
        lassign [lindex [dict get $gp G] 0] - gpy1 - gpy2
        rect m1 $gx1 $gny1 $gx2 $gny2
        rect m1 $gx1 $gpy1 $gx2 $gpy2
        set xr [expr {$x + 0.15}]
        if {$ng eq "diode"} {
            rect m1 [expr {$xd - 0.14}] [expr {$ndtop - 0.3}] [expr {$xd + 0.09}] $gny2
            rect m1 [expr {$xd - 0.14}] $gny1 $gx2 $gny2
        } else {
            rect m1 [expr {$xr - 0.13}] $gny1 [expr {$xr + 0.13}] [dict get $level $ng]
            via m1 m2 $xr [dict get $level $ng]
            mark $ng [dict get $level $ng] $xr
        }
        if {$pg eq "diode"} {
            rect m1 [expr {$xd - 0.14}] $gpy1 [expr {$xd + 0.09}] [expr {$pdbot + 0.3}]
            rect m1 [expr {$xd - 0.14}] $gpy1 $gx2 $gpy2
        } else {
            rect m1 [expr {$xr - 0.13}] [dict get $level $pg] [expr {$xr + 0.13}] $gpy2
            via m1 m2 $xr [dict get $level $pg]
            mark $pg [dict get $level $pg] $xr
        }
        # the drains' net on its channel line, the via pad left of the drain line
        set xp [expr {$xd - 0.17}]
        via m1 m2 $xp [dict get $level $dn]
        mark $dn [dict get $level $dn] $xp
        # sources outward
        foreach c [dict get $gn S] { lassign $c sx1 sy1 sx2 -; lappend nsrc [list [expr {($sx1 + $sx2) / 2}] $sy1 $sn] }
        foreach c [dict get $gp S] { lassign $c sx1 - sx2 sy2; lappend psrc [list [expr {($sx1 + $sx2) / 2}] $sy2] }
        set nlow [expr {min($nlow, [lindex [dict get $gn bbox] 1])}]
        set phigh [expr {max($phigh, [lindex [dict get $gp bbox] 3])}]
        lappend pbox [dict get $gp bbox]
        set xlast $x
        set x [expr {$x + 2.0}]
    }
    set xw1 [expr {$xlast + 1.21}]   ;# right edge of the OTA's n-well

    # ---------------------------------------------------------------- OTA output and inverters
    # the output channel: vss line, c3/c4/hit (metal1), vdd line
    set y1 [expr {$ngY + 1.0}]
    set y2 [expr {$y1 + 1.3}]
    set yc3 [expr {($y1 + $y2) / 2}]
    set xo [expr {$xlast + 3.2}]
    set gno [fet XNO $xo [expr {$y1 - 0.8}] topc 0 botc 1 conn_gates 1]
    set gpo [fet XPO $xo [expr {$y2 + 1.3}] topc 1 botc 0 conn_gates 1]
    lappend pbox [dict get $gpo bbox]
    # the shared middle diffusion (the generator's S column) is the drain c3, the outer ones sources
    lassign [lindex [dict get $gno S] 0] - - - nmt
    lassign [lindex [dict get $gpo S] 0] - pmb - -
    rect m1 [expr {$xo - 0.09}] [expr {$nmt - 0.3}] [expr {$xo + 0.09}] [expr {$pmb + 0.3}]
    foreach c [dict get $gno D] { lassign $c a - b t; stub vss [expr {($a + $b) / 2}] $t $y1 }
    foreach c [dict get $gpo D] { lassign $c a bb b -; stub vdd [expr {($a + $b) / 2}] $bb $y2 }
    # gates outward: a3 to the bar under XNO, a2 to the bar over XPO, each by a metal3 drop left of
    # the pair from its channel line and a metal2 jog
    foreach g [list $gno $gpo] net {a3 a2} xm [list [expr {$xo - 1.7}] [expr {$xo - 2.4}]] \
            xv [list [expr {$xo - 0.35}] [expr {$xo + 0.35}]] dir {-1 1} {
        set gl [lsort -real -index 0 [dict get $g G]]
        lassign [lindex $gl 0] gx1 gy1 - gy2
        rect m1 $gx1 $gy1 [lindex $gl end 2] $gy2
        set yv [expr {$dir < 0 ? $gy1 - 0.17 : $gy2 + 0.17}]
        via m1 m2 $xv $yv
        mark $net $yv $xv
        link $net $xm [dict get $level $net] $yv
    }
    # inverters: NMOS gate on top, PMOS gate at the bottom, gates joined straight across; the
    # right-hand column is the drain, the left one the source
    set x [expr {$xo + 2.4}]
    set xin {}
    foreach ni {XI1N XI2N} pi {XI1P XI2P} {
        set gn [finger $ni $x [expr {$y1 - 0.7}] {nf 1 topc 1 botc 0}]
        set gp [finger $pi $x [expr {$y2 + 0.7}] {nf 1 topc 0 botc 1}]
        lappend pbox [dict get $gp bbox]
        lassign [lindex [dict get $gn G] 0] gx1 gny1 gx2 gny2
        lassign [lindex [dict get $gp G] 0] - gpy1 - gpy2
        rect m1 $gx1 $gny1 $gx2 $gny2
        rect m1 $gx1 $gpy1 $gx2 $gpy2
        rect m1 [expr {$x - 0.13}] $gny1 [expr {$x + 0.13}] $gpy2
        lassign [lindex [dict get $gn S] 0] a - b t
        lassign [lindex [dict get $gp S] 0] - bb - -
        set xd [expr {($a + $b) / 2}]
        oline $xd $t [expr {($t + $bb) / 2}] 1
        oline $xd $bb [expr {($t + $bb) / 2}] 1
        lassign [lindex [dict get $gn D] 0] a - b t
        set xs [expr {($a + $b) / 2}]
        oline $xs $t $y1 -1
        via m1 m2 [expr {$xs - 0.23}] $y1
        mark vss $y1 [expr {$xs - 0.23}]
        lassign [lindex [dict get $gp D] 0] a bb b -
        oline $xs $bb $y2 -1
        via m1 m2 [expr {$xs - 0.23}] $y2
        mark vdd $y2 [expr {$xs - 0.23}]
        lappend xin [list $x $xd]
        set xlast $x
        set x [expr {$x + 2.0}]
    }
    # c3, c4 and hit in metal1 at one height: c3 from the output pair to the first gate, c4 from the
    # first drain to the second gate, hit from the second drain to its column
    lassign $xin i1 i2
    set hx [expr {$xlast + 1.5}]
    rect m1 $xo [expr {$yc3 - 0.08}] [lindex $i1 0] [expr {$yc3 + 0.08}]
    rect m1 [lindex $i1 1] [expr {$yc3 - 0.08}] [lindex $i2 0] [expr {$yc3 + 0.08}]
    rect m1 [lindex $i2 1] [expr {$yc3 - 0.08}] $hx [expr {$yc3 + 0.08}]
    set xs1 [expr {$xlast + 1.2}]
    # source lines: t3 just under the NMOS row, vss below it on a ptap strip; vdd over the PMOS
    # rows on an ntap strip in their n-well
    set t3oY [expr {$nlow - 0.5}]
    set vssoY [expr {$t3oY - 0.9}]
    set vddoY [expr {$phigh + 0.3}]
    foreach s $nsrc {
        lassign $s sx sy sn
        stub $sn $sx $sy [expr {$sn eq "t3" ? $t3oY : $vssoY}]
    }
    foreach s $psrc {
        lassign $s sx sy
        stub vdd $sx $sy $vddoY
    }
    strip ptap [expr {$xs0 - 1.2}] $xs1 $vssoY
    strip ntap [expr {$xs0 - 1.2}] $xs1 $vddoY
    # n-wells: the OTA's PMOS row, and the output PMOS from just under their row, both up over the
    # ntap strip (the output NMOS stand outside both)
    set wtop [expr {$vddoY + 0.3 + 0.62}]
    set ow1 1e9; set oy1 1e9
    foreach b [lrange $pbox 4 end] { set ow1 [expr {min($ow1, [lindex $b 0])}]; set oy1 [expr {min($oy1, [lindex $b 1])}] }
    rect nwell [expr {$xs0 - 1.2 - 0.62}] [expr {$pgY - 0.32}] $xw1 $wtop
    rect nwell $xw1 [expr {$vddoY - 0.92}] $ow1 $wtop
    rect nwell $xw1 $oy1 [expr {$xs1 + 0.62}] $wtop
    link t3 [expr {$xs0 - 0.6}] $t3Y $t3oY

    # ---------------------------------------------------------------- ports at the block columns
    # hit: its metal1 line ends on a via stack to its column, put here
    dict set cols hit $hx
    dict set ::disclay::gcols [dict get $pm hit] $hx
    via m1 m3 $hx $yc3
    conn hit m3 $hx $yc3
    dict set span hit [list $yc3 $yc3]
    port vss $y1
    port vdd $y2
    port nb $nbY
    foreach y [list $vssY $vssoY] { port vss $y }
    foreach y [concat $rtop [list $vddoY]] { port vdd $y }

    # ---------------------------------------------------------------- tracks
    # the output channel's vss and vdd lines stay 0.3 um wide (hit's via stack sits between them)
    set narrow [list [format %.3f $y1] [format %.3f $y2]]
    dict for {k xs} $marks {
        lassign $k net y
        set w [expr {$net in {vdd vss} && $y ni $narrow ? 0.6 : 0.3}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - $w / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $w / 2}]
        # via pads closer than the metal2 spacing: the notch between them filled
        set xs [lsort -real -unique $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.71} { rect m2 $a [expr {$y - 0.25}] $b [expr {$y + 0.25}] }
        }
    }
    variable bbox [list 0 0 [expr {$hx + 1.0}] [expr {max([tcl::mathfunc::max {*}$rtop], $vddoY) + 1.0}]]
}
