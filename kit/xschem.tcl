# A design drawn in xschem: design.tcl names its top schematic (key schematic) instead of SPICE files;
# the kit netlists it with xschem in batch mode (the process kit's xschemrc, the top as a .subckt) into
# build/<name>/xschem/<top>.spice, which simulation, LVS and the pin map then use as the netlist.
namespace eval ::tuvk::xschem {
    # Lines of xschem's netlist that a design's netlist must not carry: simulation set-up belongs to
    # the kit (models per corner) and the benches.
    variable refused {.lib .include .inc .param .control .endc .option .options .save .temp .global .tran .op .ac .dc .noise}
}

# Path of the design's netlist, written again when a schematic or symbol of the design folder is newer.
proc ::tuvk::xschem::netlist {d} {
    set sch [file join [dict get $d dir] [dict get $d schematic]]
    if {![file isfile $sch]} { ::tuvk::fail "[dict get $d file]: schematic $sch: no such file" }
    set out [file join [dict get $d build] xschem]
    set net [file join $out [dict get $d top].spice]
    set drawn [glob -nocomplain -directory [dict get $d dir] *.sch *.sym]
    if {[file isfile $net] && [tcl::mathfunc::max {*}[lmap f $drawn {file mtime $f}]] <= [file mtime $net]} { return $net }
    if {[auto_execok xschem] eq ""} { ::tuvk::fail "xschem not found on PATH (needed to netlist $sch)" }
    file mkdir $out
    set raw [file join $out xschem_raw.spice]
    set log [file join $out xschem.log]
    file delete $raw
    set rc [file join [::tuvk::pdk::root] ihp-sg13g2 libs.tech xschem xschemrc]
    catch {exec env -C [dict get $d dir] {*}[::tuvk::pdk::child_env] timeout 120 xschem -n -s -q -x --rcfile $rc \
        --tcl {set top_is_subckt 1} -o $out --netlist_filename [file tail $raw] $sch >& $log}
    if {![file isfile $raw]} { ::tuvk::fail "xschem wrote no netlist for $sch (log $log)" }
    ::tuvk::xschem::clean $raw $net $sch
    return $net
}

# Keep xschem's netlist as subcircuits only: its closing .end dropped, any simulation line refused.
proc ::tuvk::xschem::clean {raw net sch} {
    variable refused
    set f [open $raw]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set n 0
    foreach l $lines {
        incr n
        set w [string tolower [lindex [regexp -inline {\S+} $l] 0]]
        if {$w eq ".end"} continue
        if {$w in $refused} { ::tuvk::fail "$sch: its netlist carries '[string trim $l]' (line $n of $raw): simulation set-up belongs to the benches and the kit, not to the design's schematic" }
        lappend out $l
    }
    set tmp $net.tmp[pid]
    set f [open $tmp w]
    puts $f [join $out \n]
    close $f
    file rename -force $tmp $net
}
