# tuvk faults: plant known faults in copies of a design and check that the kit catches each one
# for the right reason. One fault per file (<faults dir>/<fault>.fault, a commented Tcl dict):
#   what    what is planted (text)
#   check   spec | lvs | drc | guard_ring   -- the check that must catch it
#   expect  what must fire: spec FAIL (the row's verdict), lvs mismatch (KLayout), drc <rule name>,
#           guard_ring <instance path> (its ring reported missing)
#   row     spec only: the spec row id; optional set, corners, runs (as tuvk run's options)
#   plant   {file <spice file> inst <instance> from <token> to <token>}: a netlist substitution
#   patch   Magic .tcl / KLayout .py files beside the fault file, applied by `tuvk layout -patch`
# Each fault works under <build>/faults/<fault>/ (design copy under src/, results in <name>/).
namespace eval ::tuvk::cmd {}
namespace eval ::tuvk::faults {
    variable optlist {
        {design.arg ""    "design folder, e.g. designs/refchan"}
        {faults.arg ""    "folder of *.fault files (default tests/cases/faults/<name>)"}
        {build.arg  build "build root (faults go to <build>/faults/<fault>/)"}
        {jobs.arg   0     "faults checked at once, and ngspice jobs of a spec check (0 = nproc)"}
    }
    # Keys a fault file may hold, and what each check expects to fire.
    variable keys {what check expect row set corners runs plant patch}
    variable expects {spec {FAIL} lvs {mismatch}}
    variable columns {fault check expect fired caught}
}

# Entry point: tclsh kit/tuvk.tcl faults -design designs/<d> ?-faults dir? ?-build root? ?-jobs n?
proc ::tuvk::cmd::faults {args} {
    set o [::tuvk::options faults $args $::tuvk::faults::optlist]
    if {[dict get $o design] eq ""} { ::tuvk::fail "faults: -design designs/<name> is required" }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    if {![string is integer -strict [dict get $o jobs]] || [dict get $o jobs] < 0} { ::tuvk::fail "faults: -jobs '[dict get $o jobs]' is not a whole number" }
    set jobs [expr {[dict get $o jobs] ? [dict get $o jobs] : [::tuvk::run::nproc]}]
    set dir [expr {[dict get $o faults] ne "" ? [dict get $o faults] : [file join [file dirname $::tuvk::kitdir] tests cases faults [dict get $d name]]}]
    set tsv [file join [dict get $d build] faults.tsv]
    file delete $tsv
    set faults [::tuvk::faults::load_all $d $dir]
    set root [file normalize [file join [dict get $o build] faults]]
    set t0 [clock milliseconds]
    foreach f $faults { ::tuvk::faults::prepare $d $root $f }

    # Phase 1: the patched layouts (layout checks only); phase 2: every check, all in parallel.
    set lay [lmap f $faults { if {[dict get $f check] eq "spec"} continue; ::tuvk::faults::job $d $root $f layout }]
    puts "faults: [llength $faults] faults from $dir; drawing [llength $lay] patched layout(s), $jobs at once"
    set ran [::tuvk::run::all $lay $jobs layouts]
    set checks [lmap f $faults {
        set dir [file join $root [dict get $f name]]
        if {[dict exists $ran $dir] && [lindex [dict get $ran $dir] 0] != 0} continue   ;# judged as "layout failed"
        ::tuvk::faults::job $d $root $f [::tuvk::faults::step $f] $jobs
    }]
    puts "faults: running [llength $checks] check(s), $jobs at once"
    ::tuvk::run::all $checks $jobs checks

    set results [lmap f $faults { ::tuvk::faults::judge $d $root $f }]
    ::tuvk::faults::print $results
    ::tuvk::table::write $tsv $::tuvk::faults::columns $results
    set slipped [llength [lsearch -all -exact [lmap r $results {dict get $r caught}] no]]
    puts [format "faults: %d caught, %d slipped through (%s, %.0f s)" [expr {[llength $results] - $slipped}] \
        $slipped $tsv [expr {([clock milliseconds] - $t0) / 1000.0}]]
    expr {$slipped > 0}
}

# Every *.fault file of the folder, checked; a designer adds a fault by adding a file.
proc ::tuvk::faults::load_all {d dir} {
    set files [lsort [glob -nocomplain -directory $dir *.fault]]
    if {$files eq ""} { ::tuvk::fail "faults: no *.fault file in $dir" }
    lmap file $files { ::tuvk::faults::load $d [file normalize $file] }
}

# One fault file: a dict of known keys whose check, expect and plant make sense; one line naming it if not.
proc ::tuvk::faults::load {d file} {
    variable keys
    variable expects
    set f [::tuvk::design::read_dict $file]
    set bad {{why} { upvar 1 file file; ::tuvk::fail "$file: $why" }}
    foreach k [dict keys $f] { if {$k ni $keys} { apply $bad "unknown key '$k' (keys: [join $keys {, }])" } }
    foreach k {what check expect} { if {![dict exists $f $k]} { apply $bad "missing key '$k'" } }
    set check [dict get $f check]
    if {$check ni {spec lvs drc guard_ring}} { apply $bad "unknown check '$check' (spec, lvs, drc, guard_ring)" }
    if {[dict exists $expects $check] && [dict get $f expect] ne [dict get $expects $check]} {
        apply $bad "check $check expects '[dict get $expects $check]', not '[dict get $f expect]'"
    }
    if {$check eq "guard_ring" && [dict get $f expect] ni [expr {[dict exists $d guarded] ? [dict get $d guarded] : ""}]} {
        apply $bad "guard_ring expects a device design.tcl lists in 'guarded', not '[dict get $f expect]'"
    }
    if {($check eq "spec") != [dict exists $f row]} { apply $bad "key 'row' goes with check spec, and only with it" }
    if {![dict exists $f plant] && ![dict exists $f patch]} { apply $bad "nothing planted (key 'plant' or 'patch')" }
    if {$check eq "spec" && [dict exists $f patch]} { apply $bad "a layout patch cannot be caught by check spec" }
    if {[dict exists $f plant]} { ::tuvk::faults::substitute $f $file [file join [dict get $d dir] [dict get $f plant file]] }
    if {[dict exists $f patch]} {
        dict set f patch [lmap p [dict get $f patch] {
            set p [file join [file dirname $file] $p]
            if {![file isfile $p]} { apply $bad "patch $p missing" }
            set p
        }]
    }
    dict merge $f [dict create name [file rootname [file tail $file]] file $file]
}

# The netlist file's text with the plant's substitution made on its instance line (checked at load,
# applied to the copy): the line starting with inst must hold the token `from`.
proc ::tuvk::faults::substitute {f file spice} {
    set p [dict get $f plant]
    if {![string is list $p] || [llength $p] % 2 || [lsort [dict keys $p]] ne {file from inst to}} {
        ::tuvk::fail "$file: plant must be {file <spice> inst <instance> from <token> to <token>}"
    }
    if {![file isfile $spice]} { ::tuvk::fail "$file: plant file $spice missing" }
    set lines [split [::tuvk::phys::slurp $spice] \n]
    set i [lsearch -exact -nocase [lmap l $lines {lindex [regexp -inline {\S+} $l] 0}] [dict get $p inst]]
    if {$i < 0} { ::tuvk::fail "$file: no instance [dict get $p inst] in $spice" }
    set tokens [regexp -all -inline {\S+|\s+} [lindex $lines $i]]
    if {[dict get $p from] ni $tokens} { ::tuvk::fail "$file: instance [dict get $p inst] in $spice has no '[dict get $p from]'" }
    set tokens [lmap t $tokens { expr {$t eq [dict get $p from] ? [dict get $p to] : $t} }]
    join [lreplace $lines $i $i [join $tokens ""]] \n
}

# Where the fault's design copy lives: src/ plus the design folder's path below the working
# directory (the repository root), so that design.tcl's references to another folder
# (../refchan/gmc.spice, ../../designs/refchan/benches) resolve in the copy; src/<name> otherwise.
proc ::tuvk::faults::copydir {d dir} {
    set parts [file split [file normalize [dict get $d dir]]]
    set root [file split [file normalize [pwd]]]
    if {[lrange $parts 0 [llength $root]-1] ne $root || [llength $parts] == [llength $root]} {
        return [file join $dir src [dict get $d name]]
    }
    file join $dir src {*}[lrange $parts [llength $root] end]
}

# Links in the fault's src/ tree to every entry of the working directory's tree beside the design
# copy's path (the other designs, topologies): the copy sees the repository around it (not the
# build root that holds the fault folder).
proc ::tuvk::faults::surround {d dir copy} {
    set rel [lrange [file split $copy] [llength [file split [file join $dir src]]] end]
    set orig [pwd]
    set here [file join $dir src]
    set own [file normalize $dir]/
    foreach part $rel {
        foreach e [glob -nocomplain -tails -directory $orig *] {
            set target [file normalize [file join $orig $e]]
            if {$e eq $part || [string first $target/ $own] == 0} continue
            file link -symbolic [file join $here $e] $target
        }
        set orig [file join $orig $part]
        set here [file join $here $part]
    }
}

# Fresh folder for the fault: the design copied (copydir) with the netlist plant made there.
proc ::tuvk::faults::prepare {d root f} {
    set dir [file join $root [dict get $f name]]
    file delete -force $dir
    set copy [::tuvk::faults::copydir $d $dir]
    file mkdir [file dirname $copy]
    ::tuvk::faults::surround $d $dir $copy
    file copy [dict get $d dir] $copy
    if {[dict exists $f plant]} {
        set dst [file join $copy [dict get $f plant file]]
        # a plant writes into the copy only, never through a link into a sibling design
        if {[string first $copy/ [file normalize $dst]] != 0} { ::tuvk::fail "[dict get $f file]: plant file [dict get $f plant file] lies outside the design folder" }
        set text [::tuvk::faults::substitute $f [dict get $f file] $dst]
        set ch [open $dst w]; puts -nonewline $ch $text; close $ch
    }
}

# The kit command whose result decides the fault.
proc ::tuvk::faults::step {f} {
    dict get {spec run lvs lvs drc drc guard_ring drc} [dict get $f check]
}

# Runner job: one kit command on the fault's copy, its console in <step>.log in the fault's folder.
proc ::tuvk::faults::job {d root f step {jobs 1}} {
    set dir [file join $root [dict get $f name]]
    set cmd [list [info nameofexecutable] [file join $::tuvk::kitdir tuvk.tcl] $step \
        -design [::tuvk::faults::copydir $d $dir] -build $dir]
    if {$step eq "layout" && [dict exists $f patch]} { lappend cmd -patch [dict get $f patch] }
    if {$step eq "run"} {
        # a planted netlist fault lives in the schematic view only (the copy has no extraction)
        lappend cmd -rows [dict get $f row] -jobs $jobs -views schematic
        foreach k {set corners runs} { if {[dict exists $f $k]} { lappend cmd -$k [dict get $f $k] } }
    }
    dict create dir $dir timeout 3600 cmd $cmd log $step.log
}

# Caught or not, and what fired: the check must have failed for the reason the fault names.
proc ::tuvk::faults::judge {d root f} {
    set out [file join $root [dict get $f name] [dict get $d name]]
    set r [dict create fault [dict get $f name] check [dict get $f check] expect [dict get $f expect]]
    set lay [file join $root [dict get $f name] layout.log]
    if {[dict get $f check] ne "spec" && ![file isfile [file join $out layout [dict get $d top].gds]]} {
        return [dict merge $r [dict create fired "layout failed: [::tuvk::faults::last_line $lay]" caught no]]
    }
    try {
        lassign [::tuvk::faults::judge_[dict get $f check] $d $f $out] ok fired
    } on error {msg} {
        lassign [list 0 "[dict get $f check] gave no result: $msg"] ok fired
    }
    dict merge $r [dict create fired [regsub -all {\s+} $fired " "] caught [expr {$ok ? "yes" : "no"}]]
}

# spec: the row's verdicts (every corner) hold a FAIL and no ERROR.
proc ::tuvk::faults::judge_spec {d f out} {
    set file [file join $out verdicts.tsv]
    if {![file isfile $file]} { error "no $file ([::tuvk::faults::last_line [file join [file dirname $out] run.log]])" }
    set vs [lmap v [::tuvk::table::read $file $::tuvk::verdict::columns] { if {[dict get $v row] ne [dict get $f row]} continue; set v }]
    if {$vs eq ""} { error "no verdict for row [dict get $f row] in $file" }
    set fired [lmap v $vs {
        string cat "[dict get $v row] [dict get $v corner] [dict get $v verdict] " [expr {[dict get $v verdict] eq "ERROR"
            ? [dict get $v note] : "[dict get $v value] [dict get $v unit] (limit [dict get $v limit])"}]
    }]
    set verdicts [lmap v $vs {dict get $v verdict}]
    list [expr {"FAIL" in $verdicts && "ERROR" ni $verdicts}] [join $fired "; "]
}

# lvs: KLayout's own verdict is a netlist mismatch (not a missing log or another problem).
proc ::tuvk::faults::judge_lvs {d f out} {
    lassign [::tuvk::lvs::klayout_status [file join $out lvs klayout] [dict get $d top]] ok why
    if {$ok} { return [list 0 "KLayout LVS match"] }
    list [string match "netlists don't match*" $why] "KLayout LVS: $why"
}

# drc: the expected rule is among those the deck's report flags.
proc ::tuvk::faults::judge_drc {d f out} {
    set counts [::tuvk::drc::counts [file join $out drc deck]]
    if {![dict size $counts]} { return [list 0 "DRC clean"] }
    list [dict exists $counts [dict get $f expect]] [join [lmap {k n} $counts {string cat $k " " $n}] ", "]
}

# guard_ring: the rule's line for the expected device says no closed ring encloses it.
proc ::tuvk::faults::judge_guard_ring {d f out} {
    set file [file join $out drc guard_ring.txt]
    if {![file isfile $file]} { error "no $file" }
    set lines [split [string trim [::tuvk::phys::slurp $file]] \n]
    set line [lsearch -inline -glob $lines "* [dict get $f expect]:*"]
    if {$line eq ""} { return [list 0 "no line for [dict get $f expect]: [join $lines {; }]"] }
    list [string match "FAIL *: no closed ptap ring*" $line] $line
}

# Last non-empty line of a log, for a one-line reason.
proc ::tuvk::faults::last_line {log} {
    if {![file isfile $log]} { return "no log $log" }
    lindex [split [string trim [::tuvk::phys::slurp $log]] \n] end
}

# The table: fault, expected catcher, what fired, caught.
proc ::tuvk::faults::print {results} {
    set rows [concat [list {fault catcher fired caught}] [lmap r $results {
        list [dict get $r fault] "[dict get $r check] [dict get $r expect]" [dict get $r fired] [dict get $r caught]
    }]]
    lassign [lmap i {0 1 2} { tcl::mathfunc::max {*}[lmap r $rows {string length [lindex $r $i]}] }] w0 w1 w2
    foreach r $rows {
        lassign $r fault catcher fired caught
        puts [format "%-*s  %-*s  %-*s  %s" $w0 $fault $w1 $catcher $w2 $fired $caught]
    }
}
