# Drawing helpers sourced inside Magic by kit/phys/magic_run.tcl: the design's
# layout/<cell>.tcl scripts call these so placement and wiring stay short and
# device sizes always come from the schematic netlist.
namespace eval ::tuvk::lay {
    variable ckts      ;# parsed schematic netlist (tuvk::spice::parse)
    variable layoutdir ;# designs/<d>/layout
    variable cell ""   ;# cell being drawn
    variable subs      ;# cell -> subckt whose instances it places (begin)
    variable grid 0.005
    variable conns     ;# cell -> connection name -> {layer x y}, for the parent to wire to
    variable insts     ;# instance -> {cell x y} as placed in the current parent
    # Metal stack: via type up to the next metal, via box size, minimum landing pad (um).
    variable metals {
        m1 {via v1 cut 0.26 pad 0.50}
        m2 {via v2 cut 0.26 pad 0.50}
        m3 {via v3 cut 0.26 pad 0.50}
        m4 {via v4 cut 0.26 pad 0.50}
        m5 {via v5 cut 0.62 pad 1.00}
        m6 {via {} cut 0 pad 1.64}
    }
}

# dict get with a default (Magic's Tcl 8.6 has no dict getdef).
proc ::tuvk::lay::getdef {d key default} {
    if {[dict exists $d $key]} { return [dict get $d $key] }
    return $default
}

# Snap a coordinate in um to the manufacturing grid and print it for Magic.
proc ::tuvk::lay::um {v} {
    variable grid
    return [format %.3fum [expr {round($v / $grid) * $grid}]]
}

# Paint one rectangle (um, any corner order) on a Magic layer.
proc ::tuvk::lay::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Erase one rectangle (um) of the given Magic layers (for patches that plant layout faults).
proc ::tuvk::lay::unrect {layers x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    erase $layers
}

# Start drawing a cell whose devices are the instances of the same-named subckt, or of subckt sub
# (a leaf cell that lays out part of a block, e.g. the matched pair of refchan_gmc).
proc ::tuvk::lay::begin {name {sub ""}} {
    variable cell
    variable ckts
    variable subs
    if {$sub eq ""} { set sub $name }
    if {![dict exists $ckts $sub]} { error "layout cell $name has no subckt $sub in the netlist" }
    cellname create $name
    load $name
    set cell $name
    dict set subs $name $sub
}

# The subckt whose instances the current cell places.
proc ::tuvk::lay::subckt {} {
    variable cell
    variable subs
    return [dict get $subs $cell]
}

# Draw a child cell from layout/<child>.tcl unless it exists, then carry on in the current cell
# (so a parent can size itself from the child before placing it).
proc ::tuvk::lay::draw {child} {
    variable cell
    variable layoutdir
    set parent $cell
    if {[cellname list exists $child] eq "0"} {   ;# returns the name if it exists
        uplevel #0 [list source [file join $layoutdir $child.tcl]]
        set cell $parent
        load $parent
    }
}

# Bring in a child cell, drawing it first from layout/<child>.tcl if needed, placing its origin at x y.
proc ::tuvk::lay::place {child inst x y} {
    draw $child
    box 0 0 0 0
    getcell $child child 0 0 parent [um $x] [um $y]
    identify $inst
    select clear
    variable insts
    dict set insts $inst [list $child $x $y]
    return [bbox $inst]
}

# Record where a parent may connect to this cell's net (no label: labels live in the top cell only).
proc ::tuvk::lay::conn {name layer x y} {
    variable conns
    variable cell
    dict set conns $cell $name [list $layer $x $y]
}

# A child's connection point in the parent's coordinates: {layer x y}.
proc ::tuvk::lay::at {inst name} {
    variable conns
    variable insts
    lassign [dict get $insts $inst] child dx dy
    lassign [dict get $conns $child $name] layer x y
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Bounding box (um) of a placed instance.
proc ::tuvk::lay::bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Schematic parameters of one instance of the current cell's subckt, in SI.
proc ::tuvk::lay::params {inst} {
    variable ckts
    return [dict get [::tuvk::spice::inst $ckts [subckt] $inst] params]
}

# Gencell parameters (um, per finger) for a schematic instance; extra overrides layout-only options.
# A MOS becomes one row of ng*m fingers of w/ng; a script may fold it (nf, m = rows) or split it.
proc ::tuvk::lay::genparams {model p extra} {
    set um {{v} {format %.3f [expr {round($v * 1e6 / 0.005) * 0.005}]}}
    switch -glob $model {
        sg13_*mos {
            set ng [expr {int([getdef $p ng 1])}]
            set g [list w [apply $um [expr {[dict get $p w] / $ng}]] l [apply $um [dict get $p l]] \
                       nf [expr {$ng * int([getdef $p m 1])}] m 1 guard 0 doports 0 \
                       viasrc 0 viadrn 0 viagate 0]
        }
        rppd {
            set g [list w [apply $um [dict get $p w]] l [apply $um [dict get $p l]] \
                       m [expr {int([getdef $p m 1])}] nx 1 guard 0 doports 0 vias 0]
        }
        cap_cmim {
            # The generator clamps w and l to its default 30 um (wmax/lmax); the deck's only size
            # limit is MIM area (Mim.g, 5625 um2), so a larger schematic cap raises the clamp.
            set w [apply $um [dict get $p w]]; set l [apply $um [dict get $p l]]
            set g [list w $w l $l wmax [expr {max(30.0, $w)}] lmax [expr {max(30.0, $l)}] \
                       nx 1 ny [expr {int([getdef $p m 1])}] doports 0]
        }
        default { error "no Magic generator mapping for device model $model" }
    }
    return [dict merge $g $extra]
}

# Place a primitive device from the process kit's generator, origin (centre) at x y.
# Returns a dict: bbox, plus terminal rectangles (um, parent coordinates) read back
# from the generated cell: mos -> S D (source and drain contact columns, left to right),
# G (gate contacts); rppd -> heads (bottom, top); cap_cmim -> top (MIM contact) bot (metal5).
# "-name n" first in args names the layout instance (e.g. one finger of a split device);
# "-orient 90|180|270" (after -name) turns it clockwise (terminal rectangles turned alike).
proc ::tuvk::lay::device {inst x y args} {
    variable ckts
    set i [::tuvk::spice::inst $ckts [subckt] $inst]
    set model [dict get $i model]
    set name $inst
    set orient 0
    while {[lindex $args 0] in {-name -orient}} {
        set [string range [lindex $args 0] 1 end] [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}[genparams $model [dict get $i params] $args]
    set gname [instance list celldef $name]
    select cell $name
    delete
    if {$orient} {
        getcell $gname $orient child 0 0 parent [um $x] [um $y]
    } else {
        getcell $gname child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
    set geo [dict create bbox [bbox $name] cell $gname]
    set mag [magrects $gname]
    # Magic's orientations turn clockwise: 90 maps (x, y) to (y, -x).
    set tf [dict get {0 {$a $b $c $d} 90 {$b [expr {-$c}] $d [expr {-$a}]}
                      180 {[expr {-$c}] [expr {-$d}] [expr {-$a}] [expr {-$b}]} 270 {[expr {-$d}] $a [expr {-$b}] $c}} $orient]
    foreach {k v} $mag {
        dict set mag $k [lmap r $v {
            lassign $r a b c d
            lassign [subst $tf] a b c d
            list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]
        }]
    }
    switch -glob $model {
        sg13_*mos {
            # Columns D0 S1 D2 ... from the left (the generator's numbering); rows of m>1 share x.
            set cols [concat {*}[lmap t {hvndiffc hvpdiffc ndiffc pdiffc} {getdef $mag $t {}}]]
            set xs [lsort -real -unique [lmap c $cols {format %.3f [expr {([lindex $c 0] + [lindex $c 2]) / 2}]}]]
            foreach r {S D} { dict set geo $r {} }
            foreach c [lsort -real -index 0 $cols] {
                set k [lsearch $xs [format %.3f [expr {([lindex $c 0] + [lindex $c 2]) / 2}]]]
                dict lappend geo [expr {$k % 2 ? "S" : "D"}] $c
            }
            dict set geo G [lsort -real -index 0 [dict get $mag polycont]]
        }
        rppd { dict set geo heads [lsort -real -index [expr {$orient % 180 ? 0 : 1}] [dict get $mag polycont]] }
        cap_cmim { dict set geo top [dict get $mag mimcapcontact]; dict set geo bot [dict get $mag metal5] }
    }
    return $geo
}

# Paint rectangles of a generated cell, in um and cell coordinates, read from its saved .mag
# (the generators leave no other record of where their terminals are).
proc ::tuvk::lay::magrects {gname} {
    set here [cellname list self]
    load $gname
    save $gname
    load $here
    set f [open $gname.mag r]; set lines [split [read $f] \n]; close $f
    set unit 0.01
    set layer ""
    set out [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set unit [expr {0.01 * $n / $d}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]]
        }
    }
    return $out
}

# Vias from metal a up to metal b (e.g. m1 m3) centred on x y, each level with a landing pad
# large enough for the metal's minimum area and enclosure rules.
proc ::tuvk::lay::via {a b x y} {
    variable metals
    set names [dict keys $metals]
    set i [lsearch $names $a]; set j [lsearch $names $b]
    if {$i < 0 || $j <= $i} { error "via: bad metal range $a..$b" }
    for {set k $i} {$k <= $j} {incr k} {
        set m [lindex $names $k]
        set p [expr {max([dict get $metals $m pad], $k > $i ? [dict get $metals [lindex $names [expr {$k-1}]] cut] + 0.2 : 0)}]
        rect $m [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    }
    for {set k $i} {$k < $j} {incr k} {
        set m [lindex $names $k]
        set c [dict get $metals $m cut]
        rect [dict get $metals $m via] [expr {$x - $c/2}] [expr {$y - $c/2}] [expr {$x + $c/2}] [expr {$y + $c/2}]
    }
}

# Closed substrate or well tap ring (outer box, width w): diffusion, a contact row and metal1 all round.
# kind ptap -> p+ tie to the p substrate; ntap -> n+ tie inside an n-well drawn around it.
proc ::tuvk::lay::tapring {kind x1 y1 x2 y2 {w 0.6}} {
    lassign [dict get {ptap {hvpsd hvpsc} ntap {hvnsd hvnsc}} $kind] diff cont
    if {$kind eq "ntap"} { rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}] }
    set c [expr {($w - 0.26) / 2}]
    foreach {layer inset width} [list $diff 0 $w $cont $c 0.26 m1 0.05 [expr {$w - 0.1}]] {
        set a1 [expr {$x1 + $inset}]; set b1 [expr {$y1 + $inset}]
        set a2 [expr {$x2 - $inset}]; set b2 [expr {$y2 - $inset}]
        rect $layer $a1 $b1 $a2 [expr {$b1 + $width}]
        rect $layer $a1 [expr {$b2 - $width}] $a2 $b2
        rect $layer $a1 $b1 [expr {$a1 + $width}] $b2
        rect $layer [expr {$a2 - $width}] $b1 $a2 $b2
    }
}

# A top-level pin: metal rectangle on the cell boundary carrying the port label (pins live in the top cell only).
proc ::tuvk::lay::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# A metal path: rectangles of width w along the points x1 y1 x2 y2 ... (each step horizontal or
# vertical), each segment extended by w/2 at both ends so corners are filled.
proc ::tuvk::lay::wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} { error "wire: segment $x1,$y1 -> $x2,$y2 is not manhattan" }
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# Folded MOS: schematic instance inst (ng*m fingers of w/ng in all) drawn as rows of fingers, each
# row one generated device named <inst>_r<k> (nf fingers, gate contacts on top joined by the
# generator), rows stacked upward from y (the lowest metal), centred on x. The fingers are split as
# evenly as the rows allow, so a new m in the netlist only changes the row lengths. Per row the S
# columns (the generator's odd ones) drop in metal1 to a bus under the row and the D columns (even,
# the outer ones included) take a via1 to a metal2 bar across the row. Spines join the rows: S
# (metal1) and D (metal2) on one side, G (metal1) on the other.
# Options: -maxw um (row width limit, default 40), -rows n (fixed row count), -gate right|left,
# -left um (rows left-aligned with the outer spine's left edge there; x is then ignored),
# -rowgap um (extra space between rows, default 0: room for wider gate bars and S buses),
# -dlines 1 (for many short rows of long fingers, where per-row D bars crossing every gate would
# load the drain: the drain takes the inner columns, the source the outer ones with the bus, and
# instead of the bars and the D spine one metal2 line per D column runs up through all rows, on
# bare via1 cuts; the rows line up by -left, which mosring always gives; the caller joins the lines).
# Returns a dict: bbox {x1 y1 x2 y2} of all drawn, S G (metal1) D (metal2) spines as rectangles,
# rows, nf (fingers of each row), buses (y of each row's S bus centre); with -dlines no D spine
# but dlines {{x y1 y2} ...} (metal2 lines 0.3 wide from y1 - 0.2 to y2 + 0.2, y1 and y2 the
# lowest and highest via1 on the line). Also gbars and sbars: each row's gate bar (metal1, from the
# G spine across the gate contacts) and S bus (metal1) as drawn, {x1 y1 x2 y2}, bottom row first.
proc ::tuvk::lay::mosarray {inst x y args} {
    set o [dict merge {-maxw 40 -rows 0 -gate right -left "" -dlines 0 -rowgap 0} $args]
    set dl [dict get $o -dlines]
    set p [params $inst]
    set total [expr {int([getdef $p ng 1]) * int([getdef $p m 1])}]
    set model [dict get [::tuvk::spice::inst $::tuvk::lay::ckts [subckt] $inst] model]
    set well [expr {[string match *pmos $model] ? 0.62 : 0.0}]
    set opt {m 1 topc 1 botc 0}

    # Trial row of two fingers (one if only one exists) to learn finger pitch and row height.
    set n0 [expr {min($total, 2)}]
    set t [device $inst $x 0 -name ${inst}_trial {*}$opt nf $n0 conn_gates [expr {$n0 > 1}]]
    lassign [dict get $t bbox] bx1 by1 bx2 by2
    set cols [lsort -real [lmap c [concat [dict get $t S] [dict get $t D]] {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]]
    set pitch [expr {$n0 > 1 ? [lindex $cols 1] - [lindex $cols 0] : 0}]
    set cutb [tcl::mathfunc::min {*}[lmap c [concat [dict get $t S] [dict get $t D]] {lindex $c 1}]]
    set gtop [tcl::mathfunc::max {*}[lmap c [dict get $t G] {lindex $c 3}]]
    set w0 [expr {$bx2 - $bx1 - 2 * $well}]
    set colx [tcl::mathfunc::min {*}[lmap c [concat [dict get $t S] [dict get $t D]] {lindex $c 0}]]
    set coff [expr {$colx - 0.05 - $bx1}]     ;# first column's metal1 edge from the row's left edge
    select cell ${inst}_trial
    delete
    set busb [expr {$cutb - 0.55}]            ;# bus bottom, relative to the row origin
    set pitchy [expr {max($gtop - $busb, $by2 - $by1 - 2 * $well) + 0.3 + [dict get $o -rowgap]}]

    # Rows and fingers per row.
    set rows [dict get $o -rows]
    if {$rows <= 0} {
        set per [expr {$pitch > 0 ? max(1, int(floor(([dict get $o -maxw] - $w0) / $pitch)) + $n0 - 1) : 1}]
        set rows [expr {($total + $per - 1) / $per}]
    }
    set nf {}
    for {set k 0} {$k < $rows} {incr k} { lappend nf [expr {$total / $rows + ($k < $total % $rows ? 1 : 0)}] }

    # Place the rows and draw the per-row metal.
    set ys {}; set geos {}
    set xl 1e9; set xr -1e9
    for {set k 0} {$k < $rows} {incr k} {
        set yk [expr {$y - $busb + $k * $pitchy}]
        set n [lindex $nf $k]
        if {[dict get $o -left] ne ""} {   ;# rows left-aligned, the outer spine at x = -left
            set xl0 [expr {[dict get $o -left] + ([dict get $o -gate] eq "right" ? ($dl ? 1.25 : 1.55) : 0.75)}]
            set x [expr {$xl0 - $coff + ($bx2 - $bx1 + ($n - $n0) * $pitch) / 2}]
        }
        set g [device $inst $x $yk -name ${inst}_r$k {*}$opt nf $n conn_gates [expr {$n > 1}]]
        lappend geos $g
        foreach c [concat [dict get $g S] [dict get $g D]] {
            set xl [expr {min($xl, [lindex $c 0] - 0.05)}]
            set xr [expr {max($xr, [lindex $c 2] + 0.05)}]
        }
    }
    # with -dlines the S spine takes the D spine's place, clear of the via stacks a caller puts on
    # the D lines
    set so [expr {$dl ? 0.5 : 0}]
    if {[dict get $o -gate] eq "right"} {
        set sx [list [expr {$xl - 0.75 - $so}] [expr {$xl - 0.45 - $so}]]
        set dx [list [expr {$xl - 1.55}] [expr {$xl - 1.25}]]
        set gx [list [expr {$xr + 0.45}] [expr {$xr + 0.75}]]
    } else {
        set sx [list [expr {$xr + 0.45 + $so}] [expr {$xr + 0.75 + $so}]]
        set dx [list [expr {$xr + 1.25}] [expr {$xr + 1.55}]]
        set gx [list [expr {$xl - 0.75}] [expr {$xl - 0.45}]]
    }
    # Spines run 1 um past the rows at both ends, where port puts its vias.
    set ybot [expr {$y - 1.0}]
    set ytop [expr {$y - $busb + ($rows - 1) * $pitchy + $gtop + 1.0}]
    set k 0
    set buses {}
    set gbars {}; set sbars {}
    set dys [dict create]   ;# -dlines: D column x -> contact heights
    foreach g $geos {
        set yk [expr {$y - $busb + $k * $pitchy}]
        set bus [list [expr {$yk + $busb}] [expr {$yk + $busb + 0.3}]]
        lappend buses [expr {$yk + $busb + 0.15}]
        set sc [lmap c [dict get $g S] {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]
        set dc [lmap c [dict get $g D] {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]
        if {$dl} { lassign [list $dc $sc] sc dc }   ;# -dlines: drain on the inner (odd) columns
        lassign [lindex [dict get $g D] 0] - cy1 - cy2
        set ym [expr {($cy1 + $cy2) / 2}]
        foreach c $sc { rect m1 [expr {$c - 0.13}] [lindex $bus 0] [expr {$c + 0.13}] [expr {$cy1 + 0.01}] }
        if {[llength $sc]} {
            set sb [list [expr {min([lindex $sx 0], [lindex $sc 0] - 0.13)}] [lindex $bus 0] \
                         [expr {max([lindex $sx 1], [lindex $sc end] + 0.13)}] [lindex $bus 1]]
            rect m1 {*}$sb
            lappend sbars $sb
        }
        if {$dl} {
            # bare via1 cuts on the contact columns: the metal2 line and the column enclose them
            # (no landing pads, which would reach towards the gates on both sides)
            foreach c $dc { rect v1 [expr {$c - 0.13}] [expr {$ym - 0.13}] [expr {$c + 0.13}] [expr {$ym + 0.13}] }
            foreach c $dc { dict lappend dys [format %.3f $c] $ym }
            set gl [lsort -real -index 0 [dict get $g G]]
            lassign [lindex $gl 0] g1 gy1 - gy2
            set g2 [lindex $gl end 2]
            lappend gbars [list [expr {min([lindex $gx 0], $g1)}] $gy1 [expr {max([lindex $gx 1], $g2)}] $gy2]
            rect m1 {*}[lindex $gbars end]
            incr k
            continue
        }
        foreach c $dc { via m1 m2 $c $ym }
        rect m2 [expr {min([lindex $dx 0], [lindex $dc 0] - 0.25)}] [expr {$ym - 0.15}] \
                [expr {max([lindex $dx 1], [lindex $dc end] + 0.25)}] [expr {$ym + 0.15}]
        set gl [lsort -real -index 0 [dict get $g G]]
        lassign [lindex $gl 0] g1 gy1 - gy2
        set g2 [lindex $gl end 2]
        lappend gbars [list [expr {min([lindex $gx 0], $g1)}] $gy1 [expr {max([lindex $gx 1], $g2)}] $gy2]
        rect m1 {*}[lindex $gbars end]
        incr k
    }
    set sp [dict create]
    foreach {t xs layer} [list S $sx m1 D $dx m2 G $gx m1] {
        if {$dl && $t eq "D"} continue
        dict set sp $t [list [lindex $xs 0] $ybot [lindex $xs 1] $ytop]
        rect $layer [lindex $xs 0] $ybot [lindex $xs 1] $ytop
    }
    set dlines {}
    dict for {c ys} $dys {
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        rect m2 [expr {$c - 0.15}] [expr {$y1 - 0.2}] [expr {$c + 0.15}] [expr {$y2 + 0.2}]
        lappend dlines [list $c $y1 $y2]
    }
    set all [concat [lmap g $geos {dict get $g bbox}] [dict values $sp]]
    set bb [list [tcl::mathfunc::min {*}[lmap b $all {lindex $b 0}]] [tcl::mathfunc::min {*}[lmap b $all {lindex $b 1}]] \
                 [tcl::mathfunc::max {*}[lmap b $all {lindex $b 2}]] [tcl::mathfunc::max {*}[lmap b $all {lindex $b 3}]]]
    set r [dict merge $sp [dict create bbox $bb rows $rows nf $nf pitch $pitchy buses $buses gbars $gbars sbars $sbars]]
    if {$dl} { dict set r dlines [lsort -real -index 0 $dlines] }
    return $r
}

# Terminals of a generated rppd (device geo, upright or turned): metal1 over each head's contact
# bar with 0.06 um enclosure (KLayout CntB.h1 wants 0.05, the generator leaves 0.025), stretched
# away from the body to a via1. Returns {bot {x y} top {x y}}: the via centres (metal1 and metal2
# pads there); for a turned resistor bot is the left end, top the right one.
proc ::tuvk::lay::resends {geo} {
    lassign [dict get $geo heads] h1 h2
    lassign $h1 a b c d
    set flat [expr {($d - $b) > ($c - $a)}]    ;# turned: the bar stands upright
    set out {}
    foreach h [list $h1 $h2] sign {-1 1} key {bot top} {
        lassign $h a b c d
        if {$flat} {
            set y [expr {($b + $d) / 2}]
            set e [expr {$sign < 0 ? $a : $c}]
            rect m1 [expr {min($a - 0.06, $e + $sign * 0.5)}] [expr {$b - 0.06}] [expr {max($c + 0.06, $e + $sign * 0.5)}] [expr {$d + 0.06}]
            set p [list [expr {$e + $sign * 0.3}] $y]
        } else {
            set x [expr {($a + $c) / 2}]
            set e [expr {$sign < 0 ? $b : $d}]
            rect m1 [expr {$a - 0.06}] [expr {min($b - 0.06, $e + $sign * 0.5)}] [expr {$c + 0.06}] [expr {max($d + 0.06, $e + $sign * 0.5)}]
            set p [list $x [expr {$e + $sign * 0.3}]]
        }
        via m1 m2 {*}$p
        lappend out $key $p
    }
    return $out
}

# A folded MOS terminal (mosarray dict, S D or G) brought up to metal3 by a via stack at the top or
# bottom end of its spine, outside the rows. Returns {x y} of the via centre.
proc ::tuvk::lay::term {arr term end} {
    lassign [dict get $arr $term] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$end eq "top" ? $y2 - 0.3 : $y1 + 0.3}]
    via [expr {$term eq "D" ? "m2" : "m1"}] m3 $x $y
    return [list $x $y]
}

# A folded MOS (mosarray) inside a closed tap ring 1 um clear of it: kind ptap (NMOS, to the
# substrate) or ntap (PMOS, n-well drawn round it); the ring's outer box has its lower left corner
# at left bottom. Extra args go to mosarray (-maxw, -rows, -gate, -dlines). Returns the mosarray dict plus
# ring {x1 y1 x2 y2} (the ring's outer box).
proc ::tuvk::lay::mosring {inst kind left bottom args} {
    set a [mosarray $inst 0 [expr {$bottom + 2.0}] {*}$args -left [expr {$left + 1.0}]]
    lassign [dict get $a bbox] x1 y1 x2 y2
    set ring [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]
    tapring $kind {*}$ring
    dict set a ring $ring
    return $a
}

# Tie a folded MOS terminal (its metal1 spine: S or G) to its ring: a metal1 strap at the spine's
# bottom end across to the ring side nearest to it.
proc ::tuvk::lay::tie {arr term} {
    lassign [dict get $arr $term] x1 y1 x2 y2
    lassign [dict get $arr ring] r1 - r2 -
    set y [expr {$y1 + 0.3}]
    if {$x1 - $r1 < $r2 - $x2} {
        rect m1 [expr {$r1 + 0.3}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        rect m1 $x1 [expr {$y - 0.15}] [expr {$r2 - 0.3}] [expr {$y + 0.15}]
    }
}

# A via stack from a tap ring's metal1 up to metal3 on side bottom|top|left|right of ring
# {x1 y1 x2 y2} at position t along it (x for bottom/top, y for left/right). Returns {x y}.
proc ::tuvk::lay::ringvia {ring side t} {
    lassign $ring x1 y1 x2 y2
    switch $side {
        bottom { set p [list $t [expr {$y1 + 0.3}]] }
        top    { set p [list $t [expr {$y2 - 0.3}]] }
        left   { set p [list [expr {$x1 + 0.3}] $t] }
        right  { set p [list [expr {$x2 - 0.3}] $t] }
    }
    via m1 m3 {*}$p
    return $p
}

# Shield of a sensitive net drawn on metal3 as the rectangles shapes: a grounded metal3 guard of
# width g at spacing s beside every shape (the ring of shapes grown by s+g minus shapes grown by s),
# and a metal4 cover over all of it; holes {x1 y1 x2 y2 ...} are metal4 rectangles of the net itself
# (via pads) that the cover leaves 0.3 um clear of. clip {x1 y1 x2 y2} bounds guard and cover.
# The caller ties the guard to ground (via m3 m4 on it joins the cover). Optional: lay and cov, the
# net's (and guard's) metal and the cover's (default m3 and m4, e.g. m5 and m6 for a wide low-R
# run); cclip, a separate bound for the cover (default clip).
proc ::tuvk::lay::shield {shapes s g holes clip {lay m3} {cov m4} {cclip ""}} {
    set own [expr {$cclip ne ""}]
    if {!$own} { set cclip $clip }
    lassign $clip cx1 cy1 cx2 cy2
    set grow {{r d} {
        lassign $r a b c e
        list [expr {$a - $d}] [expr {$b - $d}] [expr {$c + $d}] [expr {$e + $d}]
    }}
    set clipped {{r} {
        upvar cx1 cx1 cy1 cy1 cx2 cx2 cy2 cy2
        lassign $r a b c e
        list [expr {max($a,$cx1)}] [expr {max($b,$cy1)}] [expr {min($c,$cx2)}] [expr {min($e,$cy2)}]
    }}
    foreach r $shapes {
        rect $lay {*}[apply $clipped [apply $grow $r [expr {$s + $g}]]]
    }
    lassign $cclip cx1 cy1 cx2 cy2
    foreach r $shapes {
        set o [apply $clipped [apply $grow $r [expr {$s + $g}]]]
        if {$own && ([lindex $o 0] >= [lindex $o 2] || [lindex $o 1] >= [lindex $o 3])} continue   ;# clipped away
        rect $cov {*}$o
    }
    foreach r $shapes { unrect $lay {*}[apply $grow $r $s] }
    foreach r $shapes { rect $lay {*}$r }
    foreach r $holes { unrect $cov {*}[apply $grow $r 0.3] }
    foreach r $holes { rect $cov {*}$r }
}

# A low-resistance metal3 strap (width w) over a folded MOS's S spine, joined to it by a via stack
# at every row's S bus, running from the spine's bottom to height y (for a supply-carrying source).
# Returns {x y}: the strap's far end.
proc ::tuvk::lay::strap {arr y {w 0.6}} {
    lassign [dict get $arr S] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    foreach yb [dict get $arr buses] { via m1 m3 $x $yb }
    rect m3 [expr {$x - $w / 2}] [expr {min($y1, $y)}] [expr {$x + $w / 2}] [expr {max($y2, $y)}]
    return [list $x $y]
}

# Via stack from metal a up to metal b over a whole rectangle (Magic fills it with a cut array),
# the metals painted over the same rectangle.
proc ::tuvk::lay::viarect {a b x1 y1 x2 y2} {
    variable metals
    set names [dict keys $metals]
    set i [lsearch $names $a]; set j [lsearch $names $b]
    if {$i < 0 || $j <= $i} { error "viarect: bad metal range $a..$b" }
    for {set k $i} {$k <= $j} {incr k} { rect [lindex $names $k] $x1 $y1 $x2 $y2 }
    for {set k $i} {$k < $j} {incr k} { rect [dict get $metals [lindex $names $k] via] $x1 $y1 $x2 $y2 }
}
