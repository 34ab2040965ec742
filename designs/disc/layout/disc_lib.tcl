# disc layout helpers (sourced by layout/disc.tcl before any cell is drawn; not a cell itself).
#
# One routing scheme for every cell of the block, so that a change of a device size in the netlist
# only moves things:
# - devices stand in rows, left to right, 1 um apart; row 0 has its gate contacts on top, row 1 at
#   the bottom, and so on alternately; a tap (ptap for NMOS and resistor rows, ntap in the row's
#   n-well for PMOS rows) stands at each row's left end;
# - every terminal drops (or rises) in metal1 to a horizontal metal2 track of its net in the band
#   beside its row: the band below a row takes the terminals that leave downwards (source/drain of
#   a gate-top row, gates of a gate-bottom row, a resistor's lower head), the band above the others;
#   the two bands of one channel between two rows are kept apart, so a stub from below and one from
#   above never meet; only when both are gate bars at least 1.6 um long (the DAC's units) do they
#   share tracks, the lower row's stubs at the bars' left ends, the upper row's at the right;
# - a net on more than one track joins its tracks by its column, a vertical metal3 line (via2 on
#   it): a block-level net's column lies right of the rows at the x the top cell gives that net
#   (every cell of the stack puts it there; the top draws the line between the cells' tracks), a
#   cell-local net's just right of its own stubs.
namespace eval ::disclay {
    namespace path ::tuvk::lay
    variable pitch 0.9
    variable gcols [dict create]   ;# top-level net -> column x
    variable gx0 0                 ;# first global column
    variable lx0 0                 ;# first cell-local column
}

# Node of one terminal of a schematic instance of the current cell's subckt.
proc ::disclay::nodes {inst} {
    dict get [::tuvk::spice::inst $::tuvk::lay::ckts [subckt] $inst] nodes
}
proc ::disclay::model {inst} {
    dict get [::tuvk::spice::inst $::tuvk::lay::ckts [subckt] $inst] model
}

# Map a child subckt's pins to the nets of its instance in the parent subckt.
proc ::disclay::portmap {parent inst} {
    set i [::tuvk::spice::inst $::tuvk::lay::ckts $parent $inst]
    set pins [dict get $::tuvk::lay::ckts [dict get $i model] pins]
    set m [dict create]
    foreach p $pins n [dict get $i nodes] { dict set m $p $n }
    return $m
}

# Lay out rows of devices and route them. rows: list of {kind slots}, kind n|p|r; a slot is
# {inst ?name? ?dummy-net?}: a schematic instance of the current subckt (name: the layout name of
# one finger when an instance is split into slots, which then get nf 1) or, with dummy-net, a
# dummy drawn like inst with every terminal on that net. Options: -x0 (row start), -y0 (bottom of
# the cell), -cols (net -> column x for nets with a fixed column), -lx0 (first local column),
# -exits (nets whose column also leaves on metal4 to x = -xexit, default a pad on the column). Returns a dict: bbox, cols
# (net -> x), tracks (net -> ys), exits (net -> y), span (net -> {lowest highest} track y). -ring {r n}: a closed ptap ring round the first n
# slots of row r (a guard ring: the row's left tap is its left side, 0.6 um wide diffusion stripes
# 0.3 um above and below the row its top and bottom, one after the n-th slot its right side; the
# stubs cross it in metal1 where it has no contact).
proc ::disclay::rows {rows args} {
    variable pitch
    set o [dict merge {-x0 0.0 -y0 0.0 -cols {} -lx0 0 -exits {} -xexit {} -gap 1.0 -ring {}} $args]
    set x0 [dict get $o -x0]
    set gap [dict get $o -gap]
    # --- 1. trial geometry of each distinct slot
    set geo [dict create]
    set stubs {}   ;# {row net x y dir kind} kind s|g
    set r 0
    set rowinfo {}
    foreach row $rows {
        lassign $row kind slots
        set gtop [expr {$r % 2 == 0}]
        foreach s $slots {
            lassign $s inst name dummy
            set key [list $inst [expr {$name ne ""}] $gtop]
            if {[dict exists $geo $key]} continue
            dict set geo $key [trial $inst [expr {$name ne ""}] $gtop]
        }
        incr r
    }
    # --- 2. row heights and which nets leave each row up or down
    set r 0
    set ups {}; set downs {}; set hs {}
    foreach row $rows {
        lassign $row kind slots
        set gtop [expr {$r % 2 == 0}]
        set up {}; set down {}
        set h 0
        foreach s $slots {
            lassign $s inst name dummy
            lassign [dict get $geo [list $inst [expr {$name ne ""}] $gtop]] bx1 by1 bx2 by2
            set h [expr {max($h, $by2 - $by1)}]
            foreach {net dir kd} [termnets $inst $dummy $gtop] {
                if {$dir eq "u"} { lappend up $net } else { lappend down $net }
            }
        }
        set tapnet [expr {$kind eq "p" ? "vdd" : "vss"}]
        if {$gtop || $kind eq "r"} { lappend down $tapnet } else { lappend up $tapnet }
        lappend ups [lsort -unique $up]; lappend downs [lsort -unique $down]; lappend hs $h
        incr r
    }
    # shareable channels: every stub on both sides a long gate bar
    set nr [llength $rows]
    set share {}
    for {set r 0} {$r < $nr - 1} {incr r} {
        set ok [expr {$r % 2 == 0}]
        foreach rr [list $r [expr {$r + 1}]] {
            lassign [lindex $rows $rr] kind slots
            if {$kind eq "r"} { set ok 0 }
            foreach s $slots {
                lassign $s inst name dummy
                lassign [dict get $geo [list $inst [expr {$name ne ""}] [expr {$rr % 2 == 0}]]] - - - - glen
                if {$glen < 1.6} { set ok 0 }
            }
        }
        lappend share $ok
    }
    # --- 3. y of rows and tracks
    set y [expr {[dict get $o -y0] + 0.8}]
    set tracks [dict create]   ;# net -> list of y
    set ty [dict create]       ;# "r,dir,net" -> y
    set rowy {}
    for {set r 0} {$r < $nr} {incr r} {
        # band below row r: its down nets, after row r-1's up nets (unless shared)
        set dn [lindex $downs $r]
        set sh [expr {$r > 0 && [lindex $share [expr {$r - 1}]]}]
        if {$sh} {
            # tracks already laid for row r-1's up band: add only the missing nets
            foreach net $dn {
                if {![dict exists $ty "[expr {$r-1}],u,$net"]} {
                    dict set ty "[expr {$r-1}],u,$net" $y
                    dict lappend tracks $net $y
                    set y [expr {$y + $pitch}]
                }
                dict set ty "$r,d,$net" [dict get $ty "[expr {$r-1}],u,$net"]
            }
        } else {
            if {$r > 0} { set y [expr {$y + $pitch}] }
            foreach net [lreverse $dn] {
                dict set ty "$r,d,$net" $y
                dict lappend tracks $net $y
                set y [expr {$y + $pitch}]
            }
        }
        set y [expr {$y - $pitch + 0.8}]
        set ybot $y
        set y [expr {$y + [lindex $hs $r]}]
        lappend rowy [list $ybot $y]
        set y [expr {$y + 0.8}]
        foreach net [lindex $ups $r] {
            dict set ty "$r,u,$net" $y
            dict lappend tracks $net $y
            set y [expr {$y + $pitch}]
        }
    }
    set ytop [expr {$y - $pitch + 0.8}]
    # --- 4. place the devices and draw their stubs
    set xmax $x0
    set r 0
    set stubx [dict create]   ;# net -> stub xs (for the track extents)
    foreach row $rows {
        lassign $row kind slots
        set gtop [expr {$r % 2 == 0}]
        lassign [lindex $rowy $r] ybot ytopr
        set tapnet [expr {$kind eq "p" ? "vdd" : "vss"}]
        # taps: at the left end, after any device that ends 25 um or more past the last tap, and at
        # the right end (LU.b: every N+ active within 20 um of a substrate tie)
        set tdir [expr {($gtop || $kind eq "r") ? "d" : "u"}]
        set x [tap $kind $x0 $ybot $ytopr $r $tdir $tapnet $ty stubx]
        set x [expr {$x + $gap}]
        set lastx $x0
        set ns 0
        set ringxc {}
        lassign [dict get $o -ring] ringrow ringn
        foreach s $slots {
            lassign $s inst name dummy
            set key [list $inst [expr {$name ne ""}] $gtop]
            lassign [dict get $geo $key] bx1 by1 bx2 by2 glen
            set xc [expr {$x - $bx1}]
            set yc [expr {$ybot - $by1 + ([lindex $hs $r] - ($by2 - $by1)) / 2.0}]
            set g [device $inst $xc $yc {*}[expr {$name ne "" ? [list -name $name] : {}}] {*}[gparams $inst [expr {$name ne ""}] $gtop]]
            set nets [termnets $inst $dummy $gtop]
            set m [model $inst]
            if {$m eq "rppd"} {
                lassign [lsort -real -index 1 [dict get $g heads]] h1 h2
                foreach h [list $h1 $h2] {net dir kd} $nets {
                    lassign $h a b c d
                    rect m1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
                    stub $r $dir $net [expr {($a + $c) / 2}] [expr {$dir eq "d" ? $b : $d}] 0.3 $ty stubx
                }
            } else {
                lassign $nets dnet ddir - gnet gdir - snet sdir -
                foreach c [dict get $g D] { stub $r $ddir $dnet [expr {([lindex $c 0] + [lindex $c 2]) / 2}] [expr {$ddir eq "d" ? [lindex $c 1] : [lindex $c 3]}] 0.26 $ty stubx }
                foreach c [dict get $g S] { stub $r $sdir $snet [expr {([lindex $c 0] + [lindex $c 2]) / 2}] [expr {$sdir eq "d" ? [lindex $c 1] : [lindex $c 3]}] 0.26 $ty stubx }
                set gl [lsort -real -index 0 [dict get $g G]]
                set g1 [lindex $gl 0 0]; set g2 [lindex $gl end 2]
                lassign [lindex $gl 0] - gy1 - gy2
                rect m1 $g1 $gy1 $g2 $gy2
                if {$g2 - $g1 >= 1.6} {
                    set gx [expr {$gtop ? $g1 + 0.4 : $g2 - 0.4}]
                } else {
                    set gx [expr {($g1 + $g2) / 2}]
                }
                stub $r $gdir $gnet $gx [expr {$gdir eq "d" ? $gy1 : $gy2}] 0.3 $ty stubx
            }
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
            incr ns
            lappend ringxc [expr {$x - $gap - ($bx2 - $bx1) / 2.0}]
            if {$ringrow ne "" && $r == $ringrow && $ns == $ringn} {
                # top and bottom sides 0.6 um wide, 0.3 um off the row; a contact (with its metal1)
                # midway between each two slots, where no stub crosses (LU.d1: no part of a tie
                # more than 6 um from a contact); the right side a full tap with contacts
                set b1 [expr {$ybot - 0.9}]; set b2 [expr {$ybot - 0.3}]
                set t1 [expr {$ytopr + 0.3}]; set t2 [expr {$ytopr + 0.9}]
                rect hvpsd $x0 $b1 [expr {$x + 0.6}] $b2
                rect hvpsd $x0 $t1 [expr {$x + 0.6}] $t2
                rect hvpsd $x0 $b1 [expr {$x0 + 0.6}] $t2
                rect hvpsd $x $b1 [expr {$x + 0.6}] $t2
                rect hvpsc [expr {$x + 0.17}] [expr {$b1 + 0.17}] [expr {$x + 0.43}] [expr {$t2 - 0.17}]
                rect m1 [expr {$x + 0.05}] $b1 [expr {$x + 0.55}] $t2
                foreach xa [lrange $ringxc 0 end-1] xb [lrange $ringxc 1 end] {
                    set xm [expr {($xa + $xb) / 2}]
                    foreach {ya yb} [list $b1 $b2 $t1 $t2] {
                        rect hvpsc [expr {$xm - 0.13}] [expr {$ya + 0.17}] [expr {$xm + 0.13}] [expr {$yb - 0.17}]
                        rect m1 [expr {$xm - 0.15}] $ya [expr {$xm + 0.15}] $yb
                    }
                }
                set x [expr {$x + 0.6 + $gap}]
                set lastx $x
            }
            if {$x - $lastx > 25.0} {
                set lastx $x
                set x [expr {[tap $kind $x $ybot $ytopr $r $tdir $tapnet $ty stubx] + $gap}]
            }
        }
        if {$x - $lastx > 3.0} { set x [expr {[tap $kind $x $ybot $ytopr $r $tdir $tapnet $ty stubx] + $gap}] }
        set xr [expr {$x - $gap}]
        if {$kind eq "p"} { rect nwell [expr {$x0 - 0.62}] $ybot [expr {$xr + 0.62}] $ytopr }
        set xmax [expr {max($xmax, $xr)}]
        incr r
    }
    # --- 5. columns, tracks, exits
    # A net with a fixed column (a port of the block, a net shared by stacked cells) runs its tracks
    # to that column. A cell-local net on two or more tracks gets its own column just right of its
    # stubs (the first free x, 0.9 um from any other column over the same heights), so its tracks stay
    # as short as its devices' spread: every um of track is capacitance on the node (a far column
    # put 86 fF on the comparator's OTA output). A local net on one track needs no column.
    set cols [dict get $o -cols]
    set used [dict create]
    set taken {}   ;# {x y1 y2} of columns
    foreach x [dict values $cols] { lappend taken [list $x -1e9 1e9] }
    foreach net [lsort [dict keys $tracks]] {
        set ys [lsort -unique -real [dict get $tracks $net]]
        if {[dict exists $cols $net]} { dict set used $net [dict get $cols $net]; continue }
        if {[llength $ys] < 2 && $net ni [dict get $o -exits]} continue
        set y1 [expr {[lindex $ys 0] - 0.6}]; set y2 [expr {[lindex $ys end] + 0.6}]
        set x0n [expr {[tcl::mathfunc::max {*}[dict get $stubx $net]] + 0.9}]
        for {set k 0} {1} {incr k} {
            set x [expr {$x0n + 0.9 * $k}]
            set ok 1
            foreach t $taken {
                lassign $t tx ty1 ty2
                if {abs($tx - $x) < 0.9 && $ty1 < $y2 && $ty2 > $y1} { set ok 0; break }
            }
            if {$ok} break
        }
        lappend taken [list $x $y1 $y2]
        dict set used $net $x
    }
    set exits [dict create]
    set span [dict create]
    dict for {net ys} $tracks {
        set ys [lsort -unique -real $ys]
        set xs [dict get $stubx $net]
        set xl [tcl::mathfunc::min {*}$xs]
        set y1 [lindex $ys 0]; set y2 [lindex $ys end]
        dict set span $net [list $y1 $y2]
        if {![dict exists $used $net]} {
            foreach yy $ys { rect m2 [expr {$xl - 0.25}] [expr {$yy - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yy + 0.15}] }
            continue
        }
        set cx [dict get $used $net]
        foreach yy $ys {
            rect m2 [expr {min($xl, $cx) - 0.25}] [expr {$yy - 0.15}] [expr {max([tcl::mathfunc::max {*}$xs], $cx) + 0.25}] [expr {$yy + 0.15}]
            via m2 m3 $cx $yy
        }
        rect m3 [expr {$cx - 0.15}] [expr {$y1 - 0.25}] [expr {$cx + 0.15}] [expr {$y2 + 0.25}]
        conn $net m3 $cx $y1
        if {$net in [dict get $o -exits]} {
            via m3 m4 $cx $y1
            set xe [expr {[dict get $o -xexit] eq "" ? $cx : [dict get $o -xexit]}]
            rect m4 [expr {min($cx, $xe) - 0.25}] [expr {$y1 - 0.15}] [expr {max($cx, $xe) + 0.25}] [expr {$y1 + 0.15}]
            dict set exits $net $y1
        }
    }
    set xend [expr {max($xmax, [tcl::mathfunc::max {*}[concat 0 [dict values $used]]]) + 0.5}]
    return [dict create bbox [list [expr {$x0 - 0.62}] [dict get $o -y0] $xend $ytop] cols $used tracks $tracks exits $exits span $span]
}

# A tap of a row (ptap, or ntap for a PMOS row: inset 0.62 um from the row's n-well edges) 0.6 um
# wide at x, row from y1 to y2, its stub to the tap net's track; returns its right edge.
proc ::disclay::tap {kind x y1 y2 r dir net ty sxvar} {
    upvar $sxvar sx
    if {$kind eq "p"} { set y1 [expr {$y1 + 0.62}]; set y2 [expr {$y2 - 0.62}] }
    lassign [dict get {n {hvpsd hvpsc} r {hvpsd hvpsc} p {hvnsd hvnsc}} $kind] diff cont
    rect $diff $x $y1 [expr {$x + 0.6}] $y2
    rect $cont [expr {$x + 0.17}] [expr {$y1 + 0.17}] [expr {$x + 0.43}] [expr {$y2 - 0.17}]
    rect m1 [expr {$x + 0.05}] $y1 [expr {$x + 0.55}] $y2
    stub $r $dir $net [expr {$x + 0.3}] [expr {$dir eq "d" ? $y1 : $y2}] 0.3 $ty sx
    return [expr {$x + 0.6}]
}

# A terminal's stub: metal1 of width w from (x, y) to the track of net in row r's band dir, via1 there.
proc ::disclay::stub {r dir net x y w ty sxvar} {
    upvar $sxvar sx
    set yt [dict get $ty "$r,$dir,$net"]
    rect m1 [expr {$x - $w / 2}] [expr {min($y, $yt)}] [expr {$x + $w / 2}] [expr {max($y, $yt)}]
    via m1 m2 $x $yt
    dict lappend sx $net $x
}

# Nets of a slot's terminals with the direction each leaves its row: MOS {d dir s  g dir g  s dir s},
# rppd {lower-head net d r  upper-head net u r}.
proc ::disclay::termnets {inst dummy gtop} {
    set n [nodes $inst]
    if {[model $inst] eq "rppd"} {
        lassign $n a b
        if {$dummy ne ""} { set a $dummy; set b $dummy }
        return [list $a d r $b u r]
    }
    lassign $n dn gn sn
    if {$dummy ne ""} { set dn $dummy; set gn $dummy; set sn $dummy }
    set sd [expr {$gtop ? "d" : "u"}]
    set gd [expr {$gtop ? "u" : "d"}]
    return [list $dn $sd s $gn $gd g $sn $sd s]
}

# Generator options of a slot: gate contacts on top or at the bottom; one finger when split.
proc ::disclay::gparams {inst split gtop} {
    if {[model $inst] eq "rppd"} { return {} }
    set p [params $inst]
    set nf [expr {$split ? 1 : int([getdef $p ng 1]) * int([getdef $p m 1])}]
    return [list nf $nf topc $gtop botc [expr {!$gtop}] conn_gates [expr {$nf > 1}]]
}

# Trial placement of a slot: its bbox relative to its origin and its gate bar length.
proc ::disclay::trial {inst split gtop} {
    set g [device $inst 0 0 -name trial_x {*}[gparams $inst $split $gtop]]
    set b [dict get $g bbox]
    set glen 0
    if {[dict exists $g G] && [llength [dict get $g G]]} {
        set gl [lsort -real -index 0 [dict get $g G]]
        set glen [expr {[lindex $gl end 2] - [lindex $gl 0 0]}]
    }
    select cell trial_x
    delete
    return [concat $b $glen]
}
