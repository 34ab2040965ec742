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
    magic_status $log $script
    return $t
}

# Magic's extractor keys hash tables on memory addresses: with address randomisation, or with a
# build path of another length (the strings Magic allocates shift its heap), two runs on one
# layout write their .ext/.res.ext/SPICE cards in another order and number the resistor networks'
# nodes (<net>.t<k>) otherwise. Run the extraction where the addresses repeat: address
# randomisation off (`setarch <arch> -R`, where the kernel allows it), in a scratch folder of fixed
# path length under /tmp holding a copy of the cells, the labels and the script, with relative
# paths and a fixed environment; the results are copied to outdir. (kit/phys/reduce.tcl makes the
# extracted netlist canonical whatever Magic writes; this makes Magic's own files repeat too.)
# envs: TUVK_* settings of kit/phys/magic_extract.tcl with TUVK_MAG, TUVK_LABELS and the output
# file names (TUVK_SPICE, TUVK_SPICE_C: plain file names) resolved here. Returns seconds taken.
proc ::tuvk::phys::extract {secs log mag outdir envs} {
    variable kit
    set tmp [exec mktemp -d /tmp/tuvk-magic.XXXXXXXX]
    try {
        file copy $mag [file join $tmp mag]
        file copy [file join $kit phys magic_extract.tcl] [file join $tmp extract.tcl]
        if {[dict exists $envs TUVK_LABELS]} {
            if {[file isfile [dict get $envs TUVK_LABELS]]} {
                file copy [dict get $envs TUVK_LABELS] [file join $tmp labels.txt]
            }
            dict set envs TUVK_LABELS ../labels.txt
        }
        dict set envs TUVK_MAG ../mag
        file mkdir [file join $tmp w]
        set fixed [list HOME=$::env(HOME) PATH=$::env(PATH) {*}[::tuvk::pdk::child_env] \
            {*}[lmap {k v} $envs {string cat $k = $v}]]
        set t [run $secs $log [list env -i -C [file join $tmp w] {*}$fixed {*}[norandom] \
            magic -dnull -noconsole -rcfile [magicrc] ../extract.tcl]]
        file mkdir $outdir
        foreach f [glob -nocomplain -directory [file join $tmp w] *] { file copy -force $f $outdir }
        magic_status $log magic_extract.tcl
    } finally {
        file delete -force $tmp
    }
    return $t
}

# `setarch <arch> -R` (address randomisation off for the child) where the kernel allows it, else nothing.
proc ::tuvk::phys::norandom {} {
    variable norandom
    if {![info exists norandom]} {
        set norandom {}
        catch {
            set arch [exec uname -m]
            exec setarch $arch -R true
            set norandom [list setarch $arch -R]
        }
    }
    return $norandom
}

# A Magic log's verdict: TUVK-OK, else its TUVK-ERROR line stops the kit as one line.
proc ::tuvk::phys::magic_status {log script} {
    set f [open $log]; set text [read $f]; close $f
    if {![string match *TUVK-OK* $text]} {
        regexp {TUVK-ERROR: ([^\n]*)} $text -> why
        ::tuvk::fail "Magic $script failed: [expr {[info exists why] ? $why : "no TUVK-OK"}] (log $log)"
    }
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
