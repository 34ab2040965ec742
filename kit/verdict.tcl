# Verdicts: each spec row x corner x view judged against our limit, printed and written to verdicts.tsv.
namespace eval ::tuvk::verdict {
    variable columns {row corner view value unit limit brief verdict margin note}
}

# Judge one SI value (or a failed outcome) for a row: dict with every verdicts.tsv column.
proc ::tuvk::verdict::judge {r corner view outcome} {
    set v [dict create row [dict get $r id] corner $corner view $view value - unit [dict get $r unit] \
               limit [::tuvk::spec::limit_text $r] brief [dict get $r brief] verdict ERROR margin - note -]
    if {![dict get $outcome ok]} { return [dict replace $v note [dict get $outcome reason]] }
    set si [dict get $outcome values [dict get $r measure]]
    if {![string is double -strict $si] || [string match -nocase *nan* $si]} {
        return [dict replace $v note "measure '[dict get $r measure]' is '$si', not a number"]
    }
    set x [::tuvk::units::from_si $si [dict get $r unit]]
    lassign [::tuvk::spec::bounds $r] lo hi
    set margin [::tuvk::verdict::margin $x $lo $hi]
    dict replace $v value [format %.4g $x] margin [format %.3g $margin] \
        verdict [expr {$margin >= 0 ? "PASS" : "FAIL"}] note [::tuvk::verdict::note $outcome]
}

# Distance to the nearest bound in the row's unit: positive inside the limit, negative outside.
proc ::tuvk::verdict::margin {x lo hi} {
    set m {}
    if {$lo ne ""} { lappend m [expr {$x - $lo}] }
    if {$hi ne ""} { lappend m [expr {$hi - $x}] }
    tcl::mathfunc::min {*}$m
}

# A passing value's note records the Monte Carlo seeds it came from, so a run can be repeated, and
# the runs whose operating point a later route had to solve (kit/opcheck.tcl).
proc ::tuvk::verdict::note {outcome} {
    set parts {}
    if {[dict exists $outcome seeds] && [llength [dict get $outcome seeds]] > 1} {
        lappend parts "seeds [join [dict get $outcome seeds] ,]"
    }
    if {[dict exists $outcome op] && [dict get $outcome op] ne "" && [dict get $outcome op resolved]} {
        lappend parts "[dict get $outcome op resolved] run(s) re-solved: [::tuvk::opcheck::route_what [dict get $outcome op route]]"
    }
    expr {[llength $parts] ? [join $parts "; "] : "-"}
}

# Print the verdicts as an aligned table, brief figure beside our limit, error reasons underneath.
proc ::tuvk::verdict::print {verdicts} {
    variable columns
    set shown [lrange $columns 0 end-1]
    set rows [concat [list $shown] [lmap v $verdicts { lmap c $shown {dict get $v $c} }]]
    foreach i [lsearch -all $shown *] {
        lappend width [tcl::mathfunc::max {*}[lmap r $rows {string length [lindex $r $i]}]]
    }
    foreach r $rows {
        puts [string trimright [join [lmap x $r w $width {format %-*s $w $x}] "  "]]
    }
    foreach v $verdicts {
        if {[dict get $v verdict] eq "ERROR"} { puts "ERROR [dict get $v row] [dict get $v corner] [dict get $v view]: [dict get $v note]" }
    }
}

# Write build/<name>/verdicts.tsv atomically.
proc ::tuvk::verdict::write {file verdicts} {
    variable columns
    ::tuvk::table::write $file $columns $verdicts
}

# A PVT run (tuvk run -set pvt -build root): its start time and its verdicts at the corners of set pvt
# (its Monte Carlo rows ran at set mc, which the main run has already); bad input when it is missing.
proc ::tuvk::verdict::pvt_run {d root} {
    set build [file join $root [dict get $d name]]
    set step "run -set pvt -build $root"
    set started [dict get [lindex [::tuvk::table::need [file join $build run.tsv] $::tuvk::core::run_columns $step] 0] started]
    set pvt [lmap c [::tuvk::corners::select [::tuvk::corners::load [file join [dict get $d dir] corners.tsv]] pvt "" -] {dict get $c name}]
    list $started [lmap v [::tuvk::table::need [file join $build verdicts.tsv] $::tuvk::verdict::columns $step] {
        if {[dict get $v corner] in $pvt} { set v } else continue
    }]
}
