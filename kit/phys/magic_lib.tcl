# Drawing helpers sourced inside Magic by kit/phys/magic_run.tcl: the design's
# layout/<cell>.tcl scripts call these so placement and wiring stay short and
# device sizes always come from the schematic netlist.
namespace eval ::tuvk::lay {
    variable ckts      ;# parsed schematic netlist (tuvk::spice::parse)
    variable layoutdir ;# designs/<d>/layout
    variable cell ""   ;# cell being drawn = subckt whose instances it places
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

# Start drawing a cell whose devices are the instances of the same-named subckt.
proc ::tuvk::lay::begin {name} {
    variable cell
    variable ckts
    if {![dict exists $ckts $name]} { error "layout cell $name has no subckt $name in the netlist" }
    cellname create $name
    load $name
    set cell $name
}

# Bring in a child cell, drawing it first from layout/<child>.tcl if needed, placing its origin at x y.
proc ::tuvk::lay::place {child inst x y} {
    variable cell
    variable layoutdir
    set parent $cell
    if {[cellname list exists $child] eq "0"} {   ;# returns the name if it exists
        uplevel #0 [list source [file join $layoutdir $child.tcl]]
        set cell $parent
        load $parent
    }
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
    variable cell
    return [dict get [::tuvk::spice::inst $ckts $cell $inst] params]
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
            set g [list w [apply $um [dict get $p w]] l [apply $um [dict get $p l]] \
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
# "-name n" first in args names the layout instance (e.g. one finger of a split device).
proc ::tuvk::lay::device {inst x y args} {
    variable ckts
    variable cell
    set i [::tuvk::spice::inst $ckts $cell $inst]
    set model [dict get $i model]
    set name $inst
    if {[lindex $args 0] eq "-name"} { set name [lindex $args 1]; set args [lrange $args 2 end] }
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}[genparams $model [dict get $i params] $args]
    set gname [instance list celldef $name]
    select cell $name
    delete
    getcell $gname child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set geo [dict create bbox [bbox $name] cell $gname]
    set mag [magrects $gname]
    foreach {k v} $mag {
        dict set mag $k [lmap r $v { lassign $r a b c d; list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}] }]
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
        rppd { dict set geo heads [lsort -real -index 1 [dict get $mag polycont]] }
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
