#!/usr/bin/env tclsh
# tuvk command-line dispatcher: tclsh kit/tuvk.tcl <command> -design designs/<name> ?options?
package require Tcl 8.6
package require cmdline

namespace eval ::tuvk {
    variable kitdir [file dirname [file normalize [info script]]]
}
namespace eval ::tuvk::cmd {}

# Bad input stops the kit with one line: this error code marks it for the dispatcher.
proc ::tuvk::fail {msg} {
    return -code error -errorcode {TUVK INPUT} $msg
}

# Every kit/*.tcl is a concern of its own; other engineers add commands by adding files.
proc ::tuvk::load_kit {} {
    foreach f [lsort [glob -directory $::tuvk::kitdir *.tcl]] {
        if {[file tail $f] ne "tuvk.tcl"} {
            uplevel #0 [list source -encoding utf-8 $f]
        }
    }
}

# Commands are the procs in ::tuvk::cmd, so the list is never out of date.
proc ::tuvk::commands {} {
    lsort [lmap c [info commands ::tuvk::cmd::*] {namespace tail $c}]
}

# Parse a command's options with cmdline; a wrong option is one line, not a usage page.
proc ::tuvk::options {cmd arglist optlist} {
    try {
        return [::cmdline::getoptions arglist $optlist]
    } trap {CMDLINE} {} {
        set names [lmap o $optlist {string cat - [lindex [split [lindex $o 0] .] 0]}]
        ::tuvk::fail "$cmd: bad option in '$arglist' (options: [join $names { }])"
    }
}

# Run one command; its integer result is the exit status, bad input exits 2 with one line.
proc ::tuvk::main {argv} {
    foreach ch {stdout stderr} { fconfigure $ch -encoding utf-8 }
    ::tuvk::load_kit
    set cmd [lindex $argv 0]
    if {$cmd ni [::tuvk::commands]} {
        puts stderr "tuvk: unknown command '$cmd' (known: [join [::tuvk::commands] {, }])"
        exit 2
    }
    try {
        set rc [::tuvk::cmd::$cmd {*}[lrange $argv 1 end]]
    } trap {TUVK INPUT} {msg} {
        puts stderr "tuvk: $msg"
        exit 2
    }
    exit [expr {[string is integer -strict $rc] ? $rc : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::tuvk::main $::argv
}
