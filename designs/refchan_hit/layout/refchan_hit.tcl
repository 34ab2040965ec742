# refchan_hit: the channel's top cell (subckt refchan_hit): refchan's cell (drawn by
# designs/refchan/layout, by reference) and the discriminator's (designs/disc/layout) side by side,
# joined in this cell only, every position read from the children's own pin labels:
# - ana (refchan's out, the discriminator's in) and vref: metal4 from refchan's out and vref pins
#   (on its right edge) straight across to the discriminator's in and vref columns (metal3), which
#   the discriminator's cell is placed to put beside them (its comparator has no metal4);
# - vss and vdd: 2 um metal5 straps from refchan's vss (metal5) and vdd (metal4) pins on its left
#   edge round its lower left corner and under the discriminator to the lower ends of the
#   discriminator's vss and vdd columns (the discriminator has no metal5).
# Both children's pin labels are erased (labels in a child cell break strict pin matching) and the
# channel's pins labelled here where the children had theirs: in, ibias, vdd, vss (refchan's left
# edge), vref (refchan's right edge), hit, idisc (the discriminator's ibias) and the register's pins
# (the discriminator's column ends).
namespace eval ::refchan_hit {
    namespace path ::tuvk::lay
    begin refchan_hit
    set here $::tuvk::lay::layoutdir
    set root [file dirname [file dirname $here]]

    # the labels of a child cell: name -> {layer x1 y1 x2 y2} (um, the child's coordinates)
    proc labels {cell} {
        set out [dict create]
        set f [open $cell.mag r]; set lines [split [read $f] \n]; close $f
        set unit 0.01
        foreach line $lines {
            if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set unit [expr {0.01 * $n / $d}] }
            if {[regexp {^[rf]label (\S+) (?:s=\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> layer a b c e name]} {
                dict set out $name [list $layer [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$e * $unit}]]
            }
        }
        return $out
    }
    proc child {dir cell} {
        set ::tuvk::lay::layoutdir $dir
        draw $cell
        load $cell
        save $cell
        set l [labels $cell]
        # its labels go: the channel labels its own pins
        box -2000um -2000um 2000um 2000um
        erase labels
        return $l
    }

    set lr [child [file join $root refchan layout] refchan]
    set ld [child [file join $root disc layout] disc]
    set ::tuvk::lay::layoutdir $here
    load refchan_hit
    foreach n {in out vref ibias vdd vss} { if {![dict exists $lr $n]} { error "refchan_hit: refchan has no pin $n" } }
    foreach n [dict get $::tuvk::lay::ckts disc pins] { if {![dict exists $ld $n]} { error "refchan_hit: disc has no pin $n" } }

    # refchan at the origin; the discriminator right of it, 8 um clear, placed so that its in track
    # (the metal3 pad of its in column: its pin rectangle's lower end + 0.25 um) lies level with
    # refchan's out pin
    place refchan Xch 0 0
    lassign [bbox Xch] rx1 ry1 rx2 ry2
    lassign [dict get $lr out] - ox1 oy1 ox2 oy2
    lassign [dict get $lr vref] - vx1 vy1 vx2 vy2
    lassign [dict get $ld in] - ix1 iy1 ix2 iy2
    set dx [expr {$rx2 + 8.0}]
    set dy [expr {($oy1 + $oy2) / 2 - ($iy1 + 0.25)}]
    place disc Xd $dx $dy
    lassign [bbox Xd] dx1 dy1 dx2 dy2

    # ana and vref across on metal4 to the discriminator's columns (metal3), via3 there
    foreach {src dst} {out in vref vref} {
        lassign [dict get $lr $src] - a1 b1 a2 b2
        lassign [dict get $ld $dst] - c1 - c2 e2
        set y [expr {($b1 + $b2) / 2}]
        set cx [expr {$dx + ($c1 + $c2) / 2}]
        if {$dst eq "vref"} {
            # vref's column starts lower (it runs through the DAC too): the crossing point is on it
            set ylo [expr {$dy + [lindex [dict get $ld vref] 2]}]
            if {$y < $ylo} { error "refchan_hit: vref column starts above refchan's vref pin" }
        } elseif {abs($y - ($dy + $iy1 + 0.25)) > 0.01} {
            error "refchan_hit: refchan's out pin is not level with the discriminator's in track"
        }
        rect m4 $a2 [expr {$y - 0.25}] [expr {$cx + 0.25}] [expr {$y + 0.25}]
        via m3 m4 $cx $y
    }
    # the inner net ana, named for the extraction where the discriminator's in column meets it
    lassign [dict get $lr out] - - oy1 - oy2
    dict set ::tuvk::lay::conns disc in [list m3 [expr {([lindex [dict get $ld in] 1] + [lindex [dict get $ld in] 3]) / 2}] [expr {($oy1 + $oy2) / 2 - $dy}]]

    # vss and vdd: metal5 straps round the lower left corner, 2 um wide, under both cells
    set ybot [expr {min($ry1, $dy1) - 3.0}]
    foreach {net xv yh} [list vss -3.0 [expr {$ybot - 1.0}] vdd -7.0 [expr {$ybot - 5.0}]] {
        lassign [dict get $lr $net] layer a1 b1 a2 b2
        set y [expr {($b1 + $b2) / 2}]
        if {$layer eq "metal5"} {
            rect m5 [expr {$xv - 1.0}] $b1 $a2 $b2
        } else {
            rect m4 [expr {$xv - 1.0}] $b1 $a2 $b2
            viarect m4 m5 [expr {$xv - 1.0}] $b1 [expr {$xv + 1.0}] $b2
        }
        rect m5 [expr {$xv - 1.0}] [expr {$yh - 1.0}] [expr {$xv + 1.0}] $b2
        lassign [dict get $ld $net] - c1 e1 c2 -
        set cx [expr {$dx + ($c1 + $c2) / 2}]
        rect m5 [expr {$xv - 1.0}] [expr {$yh - 1.0}] [expr {$cx + 0.8}] [expr {$yh + 1.0}]
        # the column (1.6 um metal3) down to the strap, a via array there
        rect m3 [expr {$cx - 0.8}] [expr {$yh - 1.0}] [expr {$cx + 0.8}] [expr {$dy + $e1 + 0.5}]
        viarect m3 m5 [expr {$cx - 0.8}] [expr {$yh - 1.0}] [expr {$cx + 0.8}] [expr {$yh + 1.0}]
    }

    # the channel's pins where the children had theirs
    foreach {net from} {in in ibias ibias vdd vdd vss vss vref vref} {
        lassign [dict get $lr $from] layer a1 b1 a2 b2
        pin $net [dict get {metal4 m4 metal5 m5 metal3 m3} $layer] $a1 $b1 $a2 $b2
    }
    foreach p [dict get $::tuvk::lay::ckts disc pins] {
        if {$p in {in vref vdd vss}} continue
        set net [expr {$p eq "ibias" ? "idisc" : $p}]
        lassign [dict get $ld $p] layer a1 b1 a2 b2
        pin $net [dict get {metal4 m4 metal5 m5 metal3 m3} $layer] [expr {$dx + $a1}] [expr {$dy + $b1}] [expr {$dx + $a2}] [expr {$dy + $b2}]
    }
}
