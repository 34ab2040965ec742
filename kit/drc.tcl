# tuvk drc: the process kit's full KLayout DRC deck on build/<d>/layout/<top>.gds (density
# rules left to the finished tile, nothing else off, nothing waived), judged from its report,
# antenna rules on, plus the kit's guard-ring rule (kit/rules/guard_ring.py) on the devices design.tcl names.
source [file join [file dirname [file normalize [info script]]] phys common.tcl]
namespace eval ::tuvk::cmd {}

# Entry point: tclsh kit/tuvk.tcl drc -design designs/<d> ?-build root? ?-jobs n?
proc ::tuvk::cmd::drc {args} {
    set d [::tuvk::phys::context drc $args]
    set top [dict get $d top]
    set gds [file join [dict get $d build] layout $top.gds]
    if {![file isfile $gds]} { ::tuvk::fail "drc: $gds missing (run layout first)" }
    set out [file join [dict get $d build] drc]
    file delete -force $out
    file mkdir $out

    set deck [file join [::tuvk::phys::pdk] libs.tech klayout tech drc run_drc.py]
    # --density_thr=1: run_drc.py passes it as the thread count of every deck it runs; KLayout
    # 0.30.8 segfaulted (exit 11) in 3 of 6 runs of the sg13g2_maximal deck on refchan at 8 threads,
    # in none of 10 at 1 or 2, and took the same 21-24 s either way.
    set t1 [::tuvk::phys::run 1800 [file join $out deck.log] [list $::env(PYTHON_EXE) $deck \
        --path=$gds --topcell=$top --run_dir=[file join $out deck] --no_density --antenna --density_thr=1 --mp=[dict get $d jobs]] {0 1}]
    set counts [::tuvk::drc::counts [file join $out deck]]

    set guarded [expr {[dict exists $d guarded] ? [dict get $d guarded] : ""}]
    set t2 [::tuvk::phys::run 300 [file join $out guard_ring.log] [list klayout -b \
        -r [file join $::tuvk::phys::kit rules guard_ring.py] -rd gds=$gds -rd top=$top \
        -rd guarded=$guarded -rd ground=[dict get $d ground] -rd report=[file join $out guard_ring.txt]]]
    set ring [string trim [::tuvk::phys::slurp [file join $out guard_ring.txt]]]

    set errors [tcl::mathop::+ 0 {*}[dict values $counts]]
    set ringok [expr {![regexp -line {^FAIL} $ring]}]
    set lines [list "drc $top: [expr {$errors ? "FAIL" : "PASS"}] $errors error(s), deck [format %.1f $t1] s (--no_density --antenna, one thread per deck part, -mp [dict get $d jobs])"]
    dict for {rule n} $counts { lappend lines "  $rule $n" }
    lappend lines "guard ring: [expr {$ringok ? "PASS" : "FAIL"}] ([format %.1f $t2] s)"
    foreach l [split $ring \n] { lappend lines "  $l" }
    set f [open [file join $out summary.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    ::tuvk::phys::measures [file join $out measures.txt] [list drc_errors $errors guard_ring $ringok \
        drc_seconds [format %.1f $t1]]
    return [expr {$errors == 0 && $ringok ? 0 : 1}]
}

namespace eval ::tuvk::drc {}

# Rule -> violation count from the deck's one report database in dir (its parts merged); no readable report is an error,
# never a pass.
proc ::tuvk::drc::counts {dir} {
    set files [glob -nocomplain -directory $dir *.lyrdb]
    if {[llength $files] != 1} { ::tuvk::fail "drc: [llength $files] .lyrdb reports in $dir where the deck merges its parts into one: a part did not finish (see [file dirname $dir]/deck.log)" }
    set xml [::tuvk::phys::slurp [lindex $files 0]]
    if {![regexp {<report-database>.*</report-database>} $xml]} { ::tuvk::fail "drc: [lindex $files 0] is not a complete report" }
    regexp {<items>(.*)</items>} $xml -> items
    set counts [dict create]
    foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} [expr {[info exists items] ? $items : ""}]] {
        dict incr counts $rule
    }
    return $counts
}
