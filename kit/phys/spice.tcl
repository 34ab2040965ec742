# Minimal SPICE subckt reader shared by the Magic layout scripts and the LVS
# netlist writer, so device sizes are read from the schematic and never typed twice.
namespace eval ::tuvk::spice {}

# Parse a number with a SPICE scale suffix (10u, 0.45u, 5.2k, 1e-6) into SI.
proc ::tuvk::spice::num {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t -> mant suf]} {
        error "not a SPICE number: $text"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    foreach s {meg t g k m u n p f a} {
        if {[string match ${s}* $suf]} { return [expr {$mant * [dict get $scale $s]}] }
    }
    return [expr {double($mant)}]
}

# Join continuation lines and drop comments, so each returned line is one card.
proc ::tuvk::spice::cards {file} {
    set f [open $file r]; set text [read $f]; close $f
    set cards {}
    foreach line [split $text \n] {
        set line [string trimright [regsub {(\s\$\s|;).*$} $line {}]]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards [string trim $line]
        }
    }
    return $cards
}

# Split a card into words: "k = v" joined, spaces inside {..} or '..' dropped.
proc ::tuvk::spice::words {card} {
    set card [regsub -all {\s*=\s*} $card =]
    while {[regsub -all {(\{[^{}' ]*) ([^{}]*\})} $card {\1\2} card]} {}
    while {[regsub -all {('[^' ]*) ([^']*')} $card {\1\2} card]} {}
    return [regexp -all -inline {\S+} $card]
}

# Value of a parameter: a SPICE number, a .param name, or a {..}/'..' expression of them.
proc ::tuvk::spice::value {text params} {
    set t [string trim $text "{}'"]
    if {![catch {num $t} v]} { return $v }
    foreach name [lsort -decreasing [dict keys $params]] {
        set t [regsub -all "\\m$name\\M" $t [dict get $params $name]]
    }
    set t [regsub -all {([0-9.])(meg|[tgkmunpfa])\M} $t {\1\2}]
    foreach {suf sc} {meg e6 t e12 g e9 k e3 m e-3 u e-6 n e-9 p e-12 f e-15 a e-18} {
        set t [regsub -all "(\[0-9.\])$suf\\M" $t "\\1$sc"]
    }
    if {[catch {expr $t} v]} { error "cannot evaluate SPICE value $text" }
    return $v
}

# Read subckts from files: dict subckt -> {pins {..} insts {name {nodes {..} model m params {k SI}}}}.
proc ::tuvk::spice::parse {files} {
    set ckts [dict create]
    set gparams [dict create]
    set cur ""
    foreach file $files {
        foreach card [cards $file] {
            set words [words $card]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".param"} {
                foreach w [lrange $words 1 end] {
                    regexp {^([^=]+)=(.*)$} $w -> k v
                    dict set gparams [string tolower $k] [value $v $gparams]
                }
            } elseif {$head eq ".subckt"} {
                set cur [lindex $words 1]
                set pins {}
                foreach w [lrange $words 2 end] { if {[string first = $w] < 0} { lappend pins $w } }
                dict set ckts $cur [dict create pins $pins insts [dict create]]
            } elseif {$head eq ".ends"} {
                set cur ""
            } elseif {$cur ne "" && [string match x* $head]} {
                set nodes {}; set params [dict create]
                foreach w [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
                        dict set params [string tolower $k] [value $v $gparams]
                    } else { lappend nodes $w }
                }
                set inst [dict create nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
                dict set ckts $cur insts [lindex $words 0] $inst
            }
        }
    }
    return $ckts
}

# One instance of one subckt, or an error naming what is missing.
proc ::tuvk::spice::inst {ckts subckt name} {
    if {![dict exists $ckts $subckt insts $name]} {
        error "netlist has no instance $name in subckt $subckt"
    }
    return [dict get $ckts $subckt insts $name]
}

# Flatten a subckt to its primitive instances: {path model nodes params}, nodes named at the top
# (inner nets as path/net), so layout-level views can be compared device by device.
proc ::tuvk::spice::flatten {ckts top {path ""} {map {}}} {
    set out {}
    set c [dict get $ckts $top]
    foreach p [dict get $c pins] { if {![dict exists $map $p]} { dict set map $p $p } }
    dict for {name i} [dict get $c insts] {
        set nodes [lmap n [dict get $i nodes] {
            expr {[dict exists $map $n] ? [dict get $map $n] : "$path$n"}
        }]
        set model [dict get $i model]
        if {[dict exists $ckts $model]} {
            set sub [dict create]
            foreach p [dict get $ckts $model pins] n $nodes { dict set sub $p $n }
            lappend out {*}[flatten $ckts $model "$path$name/" $sub]
        } else {
            lappend out [list "$path$name" $model $nodes [dict get $i params]]
        }
    }
    return $out
}
