# Where the process kit lives: every path into IHP SG13G2 is built here.
namespace eval ::tuvk::pdk {}

# PDK_ROOT from the environment (default /opt/pdk), checked once so a wrong root is one clear line.
proc ::tuvk::pdk::root {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    if {![file isfile [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]]} {
        ::tuvk::fail "PDK_ROOT=$root has no ihp-sg13g2/libs.tech/ngspice/.spiceinit (set PDK_ROOT to the IHP-Open-PDK root)"
    }
    return [file normalize $root]
}

# The ngspice folder of the kit: .spiceinit and models/ sit there.
proc ::tuvk::pdk::ngspice_dir {} {
    file join [::tuvk::pdk::root] ihp-sg13g2 libs.tech ngspice
}

# Absolute path of a corner library (cornerMOShv.lib, cornerRES.lib, cornerCAP.lib).
proc ::tuvk::pdk::corner_lib {name} {
    file join [::tuvk::pdk::ngspice_dir] models $name
}

# The .lib sections a corner library offers, read from the file itself rather than a copied list.
proc ::tuvk::pdk::sections {name} {
    variable cache
    if {![info exists cache($name)]} {
        set f [open [::tuvk::pdk::corner_lib $name]]
        set text [read $f]
        close $f
        set cache($name) [lmap {- s} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} $text] {string tolower $s}]
    }
    return $cache($name)
}

# Lines of one .lib section of a corner library, comments and blank lines dropped (a statistical
# corner is assembled from the PDK's own sections instead of a copied list of parameters).
proc ::tuvk::pdk::section_lines {name section} {
    set f [open [::tuvk::pdk::corner_lib $name]]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set inside 0
    foreach l $lines {
        set l [string trim $l]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $l -> s]} { set inside [string equal -nocase $s $section]; continue }
        if {[regexp -nocase {^\.endl} $l]} { set inside 0; continue }
        if {$inside && $l ne "" && ![string match {\**} $l]} { lappend out $l }
    }
    return $out
}

# Environment every ngspice child gets: the login shell may name another PDK; one thread per deck
# (ngspice opens a second OpenMP thread even with OMP_NUM_THREADS=1; the runner fills the cores).
proc ::tuvk::pdk::child_env {} {
    list PDK=ihp-sg13g2 PDK_ROOT=[::tuvk::pdk::root] OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1
}
