# Shared by kit/layout.tcl, drc.tcl, lvs.tcl, pex.tcl: the design context, tool runs under
# a time-out with the process kit's environment, and small result files.
namespace eval ::tuvk::phys {
    variable kit [file dirname [file dirname [file normalize [info script]]]]
    # Options of layout, drc, lvs and pex; -build is the core's build root, so a planted fault
    # works on a copy by pointing it elsewhere (e.g. -build build/faults/<fault>).
    variable optlist {
        {design.arg ""    "design folder, e.g. designs/refchan"}
        {build.arg  build "build root (results go to <build>/<name>/<step>/)"}
        {patch.arg  ""    "layout only: Magic .tcl / KLayout .py patch files applied to the copy drawn (space list)"}
        {jobs.arg   1     "drc only: parts the KLayout deck is split into, run in parallel"}
    }
}

# The process kit folder and Magic's startup file for it.
proc ::tuvk::phys::pdk {} { file join [::tuvk::pdk::root] ihp-sg13g2 }
proc ::tuvk::phys::magicrc {} { file join [pdk] libs.tech magic ihp-sg13g2.magicrc }
source [file join $::tuvk::phys::kit phys spice.tcl]

# Options plus the design dict (core loader) with defaults for this pipeline's keys.
proc ::tuvk::phys::context {cmd argv} {
    variable optlist
    set o [::tuvk::options $cmd $argv $optlist]
    if {[dict get $o design] eq ""} { ::tuvk::fail "$cmd: -design designs/<name> is required" }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    dict set d netlist [lmap f [dict get $d netlist] {file join [dict get $d dir] $f}]
    if {![dict exists $d ground]} { dict set d ground vss }
    dict set d patches [lmap p [dict get $o patch] {file normalize $p}]
    dict set d jobs [dict get $o jobs]
    return $d
}

# Run a tool under `timeout`, output to log, with PDK set for the process kit; returns seconds taken.
# A non-zero exit is an error unless the list ok holds it.
proc ::tuvk::phys::run {secs log cmd {ok {0}}} {
    set t0 [clock milliseconds]
    set rc [catch {exec env {*}[::tuvk::pdk::child_env] timeout $secs {*}$cmd >& $log} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "[lindex $cmd 0] failed to run: $msg" }
        set code [lindex $ec 2]
    }
    if {$code == 124} { error "[lindex $cmd 0] timed out after $secs s (log $log)" }
    if {$code ni $ok} { error "[lindex $cmd 0] exited $code (log $log)" }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# Run one of the kit's Magic scripts in batch with env settings; the script prints TUVK-OK when done,
# else its TUVK-ERROR line (mostly a design's layout script) stops the kit as one line.
proc ::tuvk::phys::magic {secs log script envs} {
    variable kit
    set t [run $secs $log [list env {*}[lmap {k v} $envs {string cat $k = $v}] \
        magic -dnull -noconsole -rcfile [magicrc] [file join $kit phys $script]]]
    set f [open $log]; set text [read $f]; close $f
    if {![string match *TUVK-OK* $text]} {
        regexp {TUVK-ERROR: ([^\n]*)} $text -> why
        ::tuvk::fail "Magic $script failed: [expr {[info exists why] ? $why : "no TUVK-OK"}] (log $log)"
    }
    return $t
}

# Write name/value lines (the simulator-style results file the kit reads).
proc ::tuvk::phys::measures {file pairs} {
    file mkdir [file dirname $file]
    set f [open $file w]
    foreach {k v} $pairs { puts $f "$k $v" }
    close $f
}

# Read a whole text file.
proc ::tuvk::phys::slurp {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}
