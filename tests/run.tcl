# tuvk's own tests: tclsh tests/run.tcl (from the repository root). Sources every tests/*.test into one
# interpreter and ends with the line "tuvk-tests: N passed, N failed" that .ci/run counts.
package require tcltest
namespace eval ::tt {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable build [file join $root build tests]
}
cd $::tt::root
source [file join $::tt::root kit tuvk.tcl]
::tuvk::load_kit
file mkdir [file join $::tt::build tcltest]
::tcltest::configure -verbose {start pass error} -tmpdir [file join $::tt::build tcltest] {*}$argv

# Run the kit as the Makefile does (build root build/tests); returns dict rc out err.
proc ::tt::tuvk {args} {
    ::tt::tuvk_env {} {*}$args
}

# Run the kit with extra environment settings (NAME=value list) for the child.
proc ::tt::tuvk_env {envlist args} {
    set errfile [file join $::tt::build stderr.[pid]]
    set rc 0
    if {[catch {exec env {*}$envlist [info nameofexecutable] kit/tuvk.tcl {*}$args -build $::tt::build 2> $errfile} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set f [open $errfile]
    fconfigure $f -encoding utf-8
    set err [string trim [read $f]]
    close $f
    file delete $errfile
    dict create rc $rc out $out err $err
}

# Verdict rows of a test build as dicts (read back with the kit's own table reader).
proc ::tt::verdicts {name} {
    ::tuvk::table::read [file join $::tt::build $name verdicts.tsv] $::tuvk::verdict::columns
}

# The verdict row for (row, corner, view).
proc ::tt::verdict {name row corner {view schematic}} {
    foreach v [::tt::verdicts $name] {
        if {[dict get $v row] eq $row && [dict get $v corner] eq $corner && [dict get $v view] eq $view} { return $v }
    }
    error "no verdict $row $corner $view"
}

# Line number of the first line of a file that starts with $prefix (bad rows are marked 'bad').
proc ::tt::line_of {file prefix} {
    set n 0
    set f [open $file]
    fconfigure $f -encoding utf-8
    foreach l [split [read $f] \n] {
        incr n
        if {[string match $prefix* $l]} { close $f; return $n }
    }
    close $f
    error "$prefix not in $file"
}

# A design folder under tests/cases/designs.
proc ::tt::design {name} { file join tests cases designs $name }

foreach f [lsort [glob -directory [file join $::tt::root tests] *.test]] {
    source -encoding utf-8 $f
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "tuvk-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
