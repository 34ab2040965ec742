# A design folder: design.tcl (a commented Tcl dict) plus the paths the kit derives from it.
namespace eval ::tuvk::design {}

# Load designs/<name>/design.tcl; the result also carries name, dir and build (absolute), and for a
# design drawn in xschem the netlist xschem wrote.
proc ::tuvk::design::load {dir buildroot} {
    set dir [file normalize $dir]
    set file [file join $dir design.tcl]
    if {![file isfile $file]} { ::tuvk::fail "$file: no such file (is -design a design folder?)" }
    set d [::tuvk::design::read_dict $file]
    foreach key {top pins} {
        if {![dict exists $d $key] || [dict get $d $key] eq ""} { ::tuvk::fail "$file: missing key '$key'" }
    }
    if {[dict exists $d schematic] == [dict exists $d netlist]} { ::tuvk::fail "$file: give either 'netlist' (SPICE files) or 'schematic' (an xschem top schematic), not [expr {[dict exists $d netlist] ? "both" : "neither"}]" }
    if {![dict exists $d views]} { dict set d views {} }
    set name [file tail $dir]
    dict set d name $name
    dict set d dir $dir
    dict set d file $file
    dict set d build [file normalize [file join $buildroot $name]]
    # a schematic is netlisted by xschem; the netlist path is absolute, so joining it to dir keeps it
    if {[dict exists $d schematic]} { dict set d netlist [list [::tuvk::xschem::netlist $d]] }
    return $d
}

# design.tcl is data, not a script: comment lines are dropped and the rest must be a dict.
proc ::tuvk::design::read_dict {file} {
    set f [open $file]
    fconfigure $f -encoding utf-8
    set text [join [lmap l [split [read $f] \n] { if {[string match #* [string trimleft $l]]} continue; set l }] \n]
    close $f
    if {![string is list $text] || [llength $text] % 2} { ::tuvk::fail "$file: not a Tcl dict (key value pairs)" }
    return $text
}

# Views the design offers: schematic always, others from its views dict.
proc ::tuvk::design::views {d} {
    concat schematic [dict keys [dict get $d views]]
}

# Netlist files of a view: schematic paths are relative to the design folder, others to build/<name>/.
proc ::tuvk::design::netlist {d view} {
    if {$view eq "schematic"} {
        return [lmap f [dict get $d netlist] { file join [dict get $d dir] $f }]
    }
    if {![dict exists $d views $view]} {
        ::tuvk::fail "[dict get $d file]: no view '$view' (views: [join [::tuvk::design::views $d] {, }])"
    }
    return [list [file join [dict get $d build] [dict get $d views $view]]]
}

# Why a view's netlist cannot be used ("" if it can): files exist and define top with design.tcl's pins.
proc ::tuvk::design::netlist_problem {d view} {
    set files [::tuvk::design::netlist $d $view]
    foreach f $files {
        if {![file isfile $f]} { return "view $view: netlist $f missing" }
    }
    set top [dict get $d top]
    foreach f $files {
        set pins [::tuvk::design::subckt_pins $f $top]
        if {$pins eq "none"} continue
        if {[string tolower $pins] ne [string tolower [dict get $d pins]]} {
            return "view $view: $f has .subckt $top with pins '$pins', design.tcl says '[dict get $d pins]'"
        }
        return ""
    }
    return "view $view: no .subckt $top in [join $files {, }]"
}

# Pins of a .subckt in a SPICE file (the kit's one SPICE reader, kit/phys/spice.tcl), or "none".
proc ::tuvk::design::subckt_pins {file top} {
    foreach card [::tuvk::spice::cards $file] {
        set w [::tuvk::spice::words $card]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [string equal -nocase [lindex $w 1] $top]} {
            return [lmap p [lrange $w 2 end] { if {[string match *=* $p] || [string tolower $p] eq "params:"} break; set p }]
        }
    }
    return none
}
