# scbase_sc: the switched-capacitor stage (subckt scbase_sc). Sizes come from the netlist.
#
# Bottom up: the N row (ptap rings: the switch pairs XSO|XDO and XSG|XDG side by side, XM6 with
# its gate spine facing XDG, then XRz and XRs lying flat), a channel C of metal4 tracks whose
# stubs come from the N row's spine tops and the P row's spine bottoms (channel below), the P row
# (XMR in a ptap ring, XMPR and XMP in ntap rings, XRP and XRL flat), and above it the clock
# generator (scbase_clk). The hold capacitors Cc (top plate csa_out, bottom plate g) and Co (top
# amp_out, bottom out) lie side by side over the N row, C and the P row; Cs (sz, vss) and Clp
# (amp_out, vss) over the clock generator, whose bottom plate (vss) screens it. Under Cc's plate
# (g) and Co's (out) only the analog nets run; the clock lines stay out of both: the four switch
# phases leave the generator at its left edge and run down a column left of Cc (x < 3.2) to a
# band of four metal4 tracks under the N row, below Cc's and Co's bottom edge, into which the
# switches' gate spines come down: no phase runs under a hold plate. Cc's and Co's top plates come down by TopMetal1 to via stacks under
# their bottom edge: csa_out straight down to the cell's bottom edge, amp_out up into C. The nets
# the top cell joins end as metal3 stubs on the bottom edge (y = 0) in the gaps of the N row:
# csa_out pbias vref vdd vss (the top cell's channel) and spr sr m out (its strip of long rppd:
# the risers from XRPR, XRRs and XRR's ends). out, vref and clk end on metal4 at the right edge
# (pins).
namespace eval ::scbase_sc {
    namespace path ::tuvk::lay
    variable ntr 7    ;# tracks of channel C (checked)
    begin scbase_sc

    # A channel of metal4 tracks from y0 upward (pitch 0.9, 0.5 wide), for the nets of stubs
    # {net x yend}: metal3 lines from yend (a via stack's centre or the cell's edge) to the net's
    # track, via3 there (stubs of one net within 1 um: one metal3 bar and one via). A stub from
    # below and one from above within 1 um: the lower one's track lies under the upper one's; nets
    # whose tracks' spans (with spans: net -> {x1 x2} a track must also cover) keep 1 um apart share
    # a track. order: nets placed first, bottom up. draw 0 only counts the tracks: {n count}; draw 1
    # draws and returns net -> track y. (Also used by scbase_clk.)
    proc channel {y0 stubs order spans draw} {
        set nets {}
        foreach s $stubs { set n [lindex $s 0]; if {$n ni $nets} { lappend nets $n } }
        foreach n [dict keys $spans] { if {$n ni $nets} { lappend nets $n } }
        set pref [concat [lmap n $order {expr {$n in $nets ? $n : [continue]}}] \
                         [lmap n $nets {expr {$n in $order ? [continue] : $n}}]]
        set after [dict create]
        foreach a $stubs {
            lassign $a n1 x1 y1
            foreach b $stubs {
                lassign $b n2 x2 y2
                if {$n1 eq $n2 || abs($x1 - $x2) >= 1.0} continue
                set b1 [expr {$y1 < $y0}]; set b2 [expr {$y2 < $y0}]
                if {$b1 == $b2 && abs($x1 - $x2) < 0.7} { error "channel: stubs of $n1 and $n2 at $x1 and $x2" }
                if {$b1 && !$b2} { dict lappend after $n2 $n1 }
            }
        }
        set lo [dict create]; set hi [dict create]
        foreach s $stubs {
            lassign $s n x
            dict set lo $n [expr {[dict exists $lo $n] ? min([dict get $lo $n], $x) : $x}]
            dict set hi $n [expr {[dict exists $hi $n] ? max([dict get $hi $n], $x) : $x}]
        }
        dict for {n sp} $spans {
            lassign $sp a b
            dict set lo $n [expr {[dict exists $lo $n] ? min([dict get $lo $n], $a) : $a}]
            dict set hi $n [expr {[dict exists $hi $n] ? max([dict get $hi $n], $b) : $b}]
        }
        set done {}; set idx [dict create]; set used {}   ;# used: per track a list of {x1 x2}
        while {[llength $done] < [llength $nets]} {
            set pick ""
            foreach n $pref {
                if {$n in $done} continue
                set ok 1
                foreach m [expr {[dict exists $after $n] ? [lsort -unique [dict get $after $n]] : {}}] { if {$m ni $done} { set ok 0 } }
                if {$ok} { set pick $n; break }
            }
            if {$pick eq ""} { error "channel: stubs cross both ways, no track order fits (left: [lmap n $nets {expr {$n in $done ? [continue] : "$n>[lsort -unique [expr {[dict exists $after $n] ? [dict get $after $n] : {}}]]"}}])" }
            set k 0
            foreach m [expr {[dict exists $after $pick] ? [dict get $after $pick] : {}}] { set k [expr {max($k, [dict get $idx $m] + 1)}] }
            set a [expr {[dict get $lo $pick] - 0.25}]; set b [expr {[dict get $hi $pick] + 0.25}]
            while {1} {
                set free 1
                foreach iv [expr {$k < [llength $used] ? [lindex $used $k] : {}}] {
                    lassign $iv c d
                    if {$a < $d + 1.0 && $c < $b + 1.0} { set free 0; break }
                }
                if {$free} break
                incr k
            }
            while {[llength $used] <= $k} { lappend used {} }
            lset used $k [concat [lindex $used $k] [list [list $a $b]]]
            dict set idx $pick $k
            lappend done $pick
        }
        if {!$draw} { return [dict create n [llength $used]] }
        set tracks [dict create]
        foreach n $nets { dict set tracks $n [expr {$y0 + 0.5 + 0.9 * [dict get $idx $n]}] }
        set xs [dict create]
        foreach s $stubs {
            lassign $s n x y
            set ty [dict get $tracks $n]
            rect m3 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
            dict lappend xs $n $x
        }
        dict for {n l} $xs {
            set ty [dict get $tracks $n]
            set l [lsort -real $l]
            set cl [list [lindex $l 0]]
            foreach x [concat [lrange $l 1 end] 1e9] {
                if {$x - [lindex $cl end] < 1.0} { lappend cl $x; continue }
                set xa [lindex $cl 0]; set xb [lindex $cl end]
                if {$xb > $xa} { rect m3 [expr {$xa - 0.25}] [expr {$ty - 0.25}] [expr {$xb + 0.25}] [expr {$ty + 0.25}] }
                via m3 m4 [expr {($xa + $xb) / 2}] $ty
                set cl [list $x]
            }
        }
        foreach n $nets {
            set ty [dict get $tracks $n]
            rect m4 [expr {[dict get $lo $n] - 0.25}] [expr {$ty - 0.25}] [expr {[dict get $hi $n] + 0.25}] [expr {$ty + 0.25}]
        }
        return $tracks
    }

    variable gap 1.5
    draw scbase_clk

    # A flat rppd (turned) with its left edge at x and its heads' centre line at y: device geo
    # plus ends {bot {x y} top {x y}} (resends: via1 points, left and right) and right (its right
    # edge with the heads' metal).
    proc flatres {inst x y} {
        set r [device $inst 0 0 -orient 90]
        lassign [dict get $r bbox] bx1 - bx2 -
        select cell $inst; delete
        set r [device $inst [expr {$x - $bx1 + 0.9}] $y -orient 90]
        dict set r ends [resends $r]
        dict set r right [expr {$x + ($bx2 - $bx1) + 1.8}]
        return $r
    }
    # A resistor end (resends point) up to metal3: a stub point for the channel.
    proc rend {r end} {
        lassign [dict get $r ends $end] x y
        via m2 m3 $x $y
        return [list $x $y]
    }
    proc ringmid {a} { set r [dict get $a ring]; expr {([lindex $r 0] + [lindex $r 2]) / 2} }

    set x0 3.6          ;# left edge of the devices and of Cc: the clock column lies left of it
    set stubs {}        ;# {net x yend} for channel C
    set gaps {}         ;# x of free metal3 lines through the N row (ring gaps)

    # N row (ptap rings from y = nb): the switch pairs, gate spines on the left (the phases'
    # column), then XM6 with its gate spine facing XDG (g), then XRz and XRs flat.
    set nb 4.8          ;# under the N row (and Cc, Co) a band of the four phases' tracks
    set bstubs {}       ;# {net x yend} for the band
    set x $x0
    # A dummy switch (0.4 / 0.5 um: too narrow for mosarray's drain via beside its gate contact)
    # in its own ptap ring from x, nb: the gate contact at the bottom (down to the band), shorter
    # contact columns (generator diffcov 60: metal1 0.18 um from the gate contact), source and
    # drain (one net) joined by a metal1 bar over them with a stack to metal3. Returns ring, sd and
    # g (the stacks' centres).
    proc dummy {inst x nb} {
        set d [device $inst 0 0 m 1 topc 0 botc 1 nf 1 diffcov 60]
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        select cell $inst; delete
        set cx [expr {$x + 1.6 - $bx1}]
        set gy1 [lindex [dict get $d G] 0 1]
        set cy [expr {$nb + 1.85 + 0.6 - $gy1}]
        set d [device $inst $cx $cy m 1 topc 0 botc 1 nf 1 diffcov 60]
        set cols [concat [dict get $d S] [dict get $d D]]
        set ct [tcl::mathfunc::max {*}[lmap c $cols {lindex $c 3}]]
        set yb [expr {$ct + 0.3}]
        foreach c $cols {
            set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
            rect m1 [expr {$xc - 0.2}] [lindex $c 1] [expr {$xc + 0.2}] [expr {$yb + 0.3}]   ;# (over the generator's column metal: no notch)
        }
        set xs [lmap c $cols {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $yb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.3}]
        via m1 m3 $cx [expr {$yb + 0.15}]
        lassign [lindex [dict get $d G] 0] g1 gb g2 -
        set gx [expr {($g1 + $g2) / 2}]
        set gy [expr {$gb - 0.6}]
        rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $gb
        via m1 m3 $gx $gy
        lassign [dict get $d bbox] dx1 - dx2 -
        set ring [list $x $nb [expr {$dx2 + 1.6}] [expr {$yb + 0.3 + 0.25 + 1.6}]]
        tapring ptap {*}$ring
        return [dict create ring $ring sd [list $cx [expr {$yb + 0.15}]] g [list $gx $gy]]
    }
    foreach {i side} {XSO left XDO left XSG left XDG left XM6 left} {
        if {$i in {XDO XDG}} {
            set a($i) [dummy $i $x $nb]
        } else {
            set a($i) [mosring $i ptap $x $nb -maxw 10 -gate $side]
        }
        lassign [dict get $a($i) ring] - - rx ry
        lappend gaps [expr {$rx + $gap / 2}]
        set x [expr {$rx + $gap}]
    }
    set ntop [tcl::mathfunc::max {*}[lmap i {XSO XDO XSG XDG XM6} {lindex [dict get $a($i) ring] 3}]]
    set rz [flatres XRz $x [expr {$ntop - 3.0}]]
    set x [expr {[dict get $rz right] + 0.8}]
    lappend gaps [expr {$x - 0.4}]
    set rs [flatres XRs $x [expr {$ntop - 1.5}]]
    set nright [dict get $rs right]
    foreach {i t net} {XSO D m XSO S vref XSG D g XSG S vgr XM6 D amp_out XM6 G g XM6 S s6} {
        lappend stubs [list $net {*}[term $a($i) $t top]]
    }
    lappend stubs [list m {*}[dict get $a(XDO) sd]] [list g {*}[dict get $a(XDG) sd]]
    # the switches' gates leave at the bottom, into the band (not under Cc's plate: g)
    foreach {i net} {XSO az2 XSG az1} {
        lappend bstubs [list $net {*}[term $a($i) G bottom]]
    }
    lappend bstubs [list az2b {*}[dict get $a(XDO) g]] [list az1b {*}[dict get $a(XDG) g]]
    foreach i {XSO XDO XSG XDG XM6} {
        # (a dummy's stack sits at its ring's middle: its tie at the ring's left end)
        set t [expr {$i in {XDO XDG} ? [lindex [dict get $a($i) ring] 0] + 0.6 : [ringmid $a($i)]}]
        lappend stubs [list vss {*}[ringvia [dict get $a($i) ring] top $t]]
    }
    foreach {r end net} [list $rz bot s6 $rz top sz $rs bot s6 $rs top vss] {
        lappend stubs [list $net {*}[rend $r $end]]
    }

    # Bottom-edge stacks of Cc's and Co's top plates (TopMetal1 down from the plate), the
    # capacitors from y = cy1.
    set cy1 $nb
    set ys 1.2
    set hc [expr {([dict get [params XCc] w] * 1e6 + 1.2) / 2}]
    set ccx [expr {$x0 + $hc}]
    set cox [expr {$x0 + 3 * $hc + 0.6}]
    set cc [device XCc $ccx [expr {$cy1 + $hc}]]
    set co [device XCo $cox [expr {$cy1 + $hc}]]
    proc topdown {cap x y} {
        via m4 m6 $x $y
        lassign [dict get $cap bbox] - y1 - -
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y1 + 3.0}]
    }
    set xcs [expr {[lindex [dict get $a(XM6) ring] 0] + 3.0}]   ;# csa_out: under Cc, past the band's tracks
    set xas [expr {$nright + 2.0}]      ;# amp_out: under Co, right of the N row
    topdown $cc $xcs $ys
    topdown $co $xas $ys
    via m3 m4 $xcs $ys
    rect m3 [expr {$xcs - 0.15}] 0 [expr {$xcs + 0.15}] $ys
    conn csa_out m3 $xcs 0
    via m3 m4 $xas $ys
    lappend stubs [list amp_out $xas $ys]
    conn amp_out m4 $xas $ys

    # Exits through the N row to the bottom edge: in its ring gaps and right of it.
    set exits [dict create m [lindex $gaps 0] spr [lindex $gaps 1] sr [lindex $gaps 2] \
                   pbias [lindex $gaps 3] vss [lindex $gaps 4] vref [lindex $gaps 5] \
                   vdd [expr {$xas + 3.0}] out [expr {$xas + 6.0}]]
    dict for {net ex} $exits {
        lappend stubs [list $net $ex 0]
        conn $net m3 $ex 0
    }

    # P row above C (pb: its rings' bottom, a guess checked against the channel's tracks below)
    set yc [expr {$ntop + 0.3}]
    set pb [expr {$yc + 0.9 * $::scbase_sc::ntr + 0.9}]
    set x $x0
    set a(XMR) [mosring XMR ptap $x $pb -gate left]
    set x [expr {[lindex [dict get $a(XMR) ring] 2] + $gap + 0.62}]
    foreach i {XMPR XMP} {
        set a($i) [mosring $i ntap $x $pb -maxw 36 -gate left]
        set x [expr {[lindex [dict get $a($i) ring] 2] + $gap + 0.62}]
    }
    set rp [flatres XRP $x [expr {$pb + 1.3}]]
    set rl [flatres XRL [expr {$x + 2.0}] [expr {$pb + 3.5}]]   ;# over XRP, its heads 2 um in
    foreach {i t net} {XMR D vgr XMR G vgr XMR S sr XMPR D vgr XMPR G pbias XMPR S spr
                       XMP D amp_out XMP G pbias XMP S sp} {
        lappend stubs [list $net {*}[term $a($i) $t bottom]]
    }
    lappend stubs [list vss {*}[ringvia [dict get $a(XMR) ring] bottom [ringmid $a(XMR)]]]
    foreach i {XMPR XMP} { lappend stubs [list vdd {*}[ringvia [dict get $a($i) ring] bottom [ringmid $a($i)]]] }
    foreach {r end net} [list $rp bot sp $rp top vdd $rl bot amp_out $rl top vref] {
        lappend stubs [list $net {*}[rend $r $end]]
    }
    set ptop [tcl::mathfunc::max {*}[lmap i {XMR XMPR XMP} {expr {[lindex [dict get $a($i) ring] 3] + 0.62}}]]

    # Cs and Clp above Co, their stacks / vias beside; the clock generator above the P row.
    set W [expr {$cox + $hc + 0.6}]
    set hs [expr {([dict get [params XCs] w] * 1e6 + 1.2) / 2}]
    set hl [expr {([dict get [params XClp] w] * 1e6 + 1.2) / 2}]
    set csy1 [expr {$cy1 + 2 * $hc + 3.8}]
    set cs [device XCs [expr {$W - 0.6 - $hs}] [expr {$csy1 + $hs}]]
    set lpx [expr {$cox - $hc - 3.4 + $hl}]
    set clp [device XClp $lpx [expr {$csy1 + $hl}]]
    if {$lpx + $hl > [lindex [dict get $cs bbox] 0] - 1.0} { error "scbase_sc: Clp reaches Cs" }
    # Clp's top plate on Co's (both amp_out) by TopMetal1
    rect m6 [expr {$lpx - 0.2}] [expr {$cy1 + 2 * $hc - 3.0}] [expr {$lpx + 2.2}] [expr {$csy1 + 3.0}]
    # Cs's top plate (sz): stack under its bottom edge, metal3 down into C
    set xsz [expr {[lindex [dict get $cs bbox] 0] + 10.0}]
    set ysz [expr {$csy1 - 1.6}]
    topdown $cs $xsz $ysz
    via m3 m4 $xsz $ysz
    lappend stubs [list sz $xsz $ysz]
    # bottom plates (vss): Clp's joined to Cs's by metal5, Cs's by a via4 in its right margin
    # onto the vss riser (below)
    rect m5 [expr {$lpx + $hl - 0.5}] $csy1 [expr {[lindex [dict get $cs bbox] 0] + 0.5}] [expr {$csy1 + 2 * $hl}]

    if {$ysz - 0.82 < $ptop + 0.3} { error "scbase_sc: Cs's stack ($ysz) reaches the P row ($ptop)" }
    # the clock generator above the P row, left edge at the column
    lassign $::scbase_clk::bbox kx1 ky1 kx2 ky2
    set kx [expr {$x0 + 0.4 - $kx1}]
    set ky [expr {max($ptop + 1.0, $ysz + 1.9) - $ky1}]   ;# clear of Cs's stack (metal4) below it
    place scbase_clk Xck $kx $ky
    # phases down the column left of Cc to the band under the N row
    # (a vss line between them and Cc's left edge: the innermost phase beside the plate's edge was
    # 0.6 fF more on g than its complement, a 1 mV step on g when the phases switch)
    set col 0.3
    set ytop 0
    foreach n {az2b az2 az1b az1} {
        lassign [at Xck $n] - cx cy
        rect m4 [expr {$col - 0.25}] [expr {$cy - 0.25}] $cx [expr {$cy + 0.25}]
        via m3 m4 $col $cy
        lappend bstubs [list $n $col $cy]
        set col [expr {$col + 0.72}]
        set ytop [expr {max($ytop, $cy)}]
    }
    lappend bstubs [list vss $col [expr {$ytop + 0.6}]]
    # the band's top track is vss, between the phases and Cc's bottom edge (g), tied to the rings of
    # XSO and XSG (metal1 -> metal3 at their bottom sides)
    foreach i {XSO XSG} {
        lappend bstubs [list vss {*}[ringvia [dict get $a($i) ring] bottom [expr {[lindex [dict get $a($i) ring] 2] - 0.6}]]]
    }
    channel 0.0 $bstubs {az2b az2 az1b az1 vss} [dict create vss [list 0.4 [lindex [dict get $a(XDG) ring] 2]]] 1
    # The generator's vdd and vss (its switching current: mA for a fraction of a ns at each edge)
    # share no metal with the stage's: from its right end straight down past C to the bottom edge
    # (conns vdd_k, vss_k), the top cell's supply tracks. (Through the stage's vss, on which Cs and
    # Clp sit, a few mV of bounce reached the output as a 40 mV glitch in the first extraction.)
    # (vdd at the right edge: the top cell's vdd pin is at its track's right end, so the generator's
    # current shares the fewest um of track with the CSA's load; vss to the top cell's own vssk track)
    set xv [expr {$W - 2.0}]
    foreach {n xr} [list vss $xv vdd [expr {$W - 0.5}]] {
        lassign [at Xck $n] - cx cy
        rect m4 $cx [expr {$cy - 0.25}] [expr {$xr + 0.25}] [expr {$cy + 0.25}]
        via m3 m4 $xr $cy
        rect m3 [expr {$xr - 0.15}] 0 [expr {$xr + 0.15}] $cy
        conn ${n}_k m3 $xr 0
    }
    # Cs's bottom plate (vss, and Clp's with it) by a via4 in its right margin, metal3 into C's vss
    # track (the stage's own vss: XRs's end, the N row's rings)
    set xcv [expr {$xv - 2.0}]
    set ycs [expr {[lindex [dict get $cs bbox] 3] - 3.0}]   ;# (above the generator's metal4 lines to its right)
    via m3 m5 $xcv $ycs
    lappend stubs [list vss $xcv $ycs]
    lassign [at Xck clk] - cx cy
    rect m4 $cx [expr {$cy - 0.25}] $W [expr {$cy + 0.25}]
    conn clk m4 $W $cy

    # channel C
    set spans [dict create out [list $W $W] vref [list $W $W]]
    set order {vss m vref az2 az2b vgr az1 az1b g s6 sz amp_out out sp spr sr pbias vdd}
    set n [dict get [channel $yc $stubs $order $spans 0] n]
    if {$n != $::scbase_sc::ntr} { error "scbase_sc: channel C needs $n tracks, the P row is placed for $::scbase_sc::ntr" }
    set tracks [channel $yc $stubs $order $spans 1]
    conn out_pin m4 $W [dict get $tracks out]
    conn vref_pin m4 $W [dict get $tracks vref]
    # hold plates: Cc's (g) and Co's (out) bottom plates by a via4 onto their tracks
    foreach {net cap} [list g $cc out $co] {
        set xs {}
        foreach s $stubs { if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] } }
        lassign [dict get $cap bbox] bx1 - bx2 -
        set xm [expr {max([tcl::mathfunc::min {*}$xs], $bx1 + 1.0) + 0.6}]
        via m4 m5 $xm [dict get $tracks $net]
    }
    variable bbox [list 0 0 $W [expr {max($ky + $ky2, [lindex [dict get $cs bbox] 3]) + 0.3}]]
}
