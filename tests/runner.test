# The runner and the verdicts: parallel speed-up, ERROR paths, FAIL path, missing views.

# Decks of the RC 'slow' bench (about 1 s each) in folders under build/tests/runner/<tag>/.
proc ::tt::slow_decks {tag n} {
    set d [::tuvk::design::load [::tt::design rc] $::tt::build]
    set c [::tt::corner [::tt::design rc]/corners.tsv tt]
    set b [::tuvk::deck::parse [::tuvk::deck::bench_file $d slow]]
    lmap i [lsearch -all [lrepeat $n x] x] {
        set deck [dict create design $d bench $b corner $c view schematic netlist [::tuvk::design::netlist $d schematic] \
            seed 1 runs 1 timeout 120 dir [file join $::tt::build runner $tag d$i]]
        ::tuvk::deck::write $deck
        set deck
    }
}

# Run decks with k jobs; returns {seconds number-of-good-results}.
proc ::tt::time_runner {decks k} {
    set t0 [clock milliseconds]
    set ran [::tuvk::run::all [lmap x $decks {dict create dir [dict get $x dir] timeout 120}] $k]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set good 0
    foreach deck $decks {
        incr good [dict get [::tuvk::measure::deck $deck [lindex [dict get $ran [dict get $deck dir]] 0]] ok]
    }
    list $secs $good
}

tcltest::test runner-1 {N decks: every result comes back, and nproc jobs beat one job on the same decks} -body {
    set k [::tuvk::run::nproc]
    set n [expr {max(4, 2 * $k)}]
    lassign [::tt::time_runner [::tt::slow_decks one $n] 1] t1 good1
    lassign [::tt::time_runner [::tt::slow_decks all $n] $k] tk goodk
    set speedup [expr {$t1 / $tk}]
    set note [format "runner: %d decks, 1 job %.1f s, %d jobs %.1f s, speed-up %.2f" $n $t1 $k $tk $speedup]
    puts $note
    set f [open [file join $::tt::build runner speedup.txt] w]
    puts $f $note
    close $f
    # With k cores the ideal is k; demand at least 60 % of min(k, 4) so a busy CI machine does not flake.
    list [expr {$good1 == $n}] [expr {$goodk == $n}] [expr {$k == 1 || $speedup >= 0.6 * min($k, 4)}]
} -result {1 1 1}

tcltest::test runner-2 {two jobs writing one folder are refused} -body {
    catch {::tuvk::run::all [list [dict create dir /tmp/x timeout 1] [dict create dir /tmp/x timeout 1]] 2} msg
    set msg
} -result {tuvk runner: two jobs share a deck folder}

tcltest::test error-1 {non-convergence, time-out and a missing measure are ERROR rows naming their deck; no row is lost} -body {
    set t0 [clock seconds]
    set r [::tt::tuvk run -design [::tt::design rc] -spec tests/cases/spec_errors.tsv -corners tt]
    set secs [expr {[clock seconds] - $t0}]
    set res {}
    foreach {row why} {nonconv "did not converge" hang "timed out after 2 s" ghost "measure 'ghost' missing"} {
        set v [::tt::verdict rc $row tt]
        lappend res [dict get $v verdict] [string match "*$why*build/tests/rc/schematic/tt/$row*" [dict get $v note]]
    }
    list [dict get $r rc] [llength [::tt::verdicts rc]] [dict get [::tt::verdict rc t50 tt] verdict] {*}$res [expr {$secs < 30}]
} -result {1 4 PASS ERROR 1 ERROR 1 ERROR 1 1}

tcltest::test fail-1 {a limit the stage cannot meet is a FAIL with a negative margin and a non-zero exit} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -spec tests/cases/spec_fail.tsv -set test]
    set v [::tt::verdicts nmosamp]
    list [dict get $r rc] [lsort -unique [lmap x $v {dict get $x verdict}]] [lsort -unique [lmap x $v {expr {[dict get $x margin] < 0}}]]
} -result {1 FAIL 1}

tcltest::test view-1 {a requested view whose netlist is missing gives ERROR rows, not silence} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -rows current -set test -views schematic,extracted]
    set v [::tt::verdicts nmosamp]
    list [dict get $r rc] [llength $v] \
        [lsort -unique [lmap x $v { if {[dict get $x view] eq "extracted"} {dict get $x verdict} else continue }]] \
        [lsort -unique [lmap x $v { if {[dict get $x view] eq "schematic"} {dict get $x verdict} else continue }]] \
        [string match *pex/nmosamp.spice*missing* [dict get [::tt::verdict nmosamp current tt extracted] note]]
} -result {1 6 ERROR PASS 1}

tcltest::test table-1 {the run prints the brief figure beside our limit on every row} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -rows current,gain -set test]
    set lines [lmap l [split [dict get $r out] \n] { if {[regexp {^(current|gain) } $l]} { set l } else continue }]
    list [llength $lines] [llength [lsearch -all $lines {*<=0.5*≤ 0.5 mA*}]] [llength [lsearch -all $lines {*>=10*≥ 10 dB*}]]
} -result {6 3 3}

# ngspice 45's spurious last step: an abort at a tran's stop time is no failure, any other abort is
# (logs written here in ngspice's words; the deck only needs its tran lines).
proc ::tt::abort_case {tag deck log} {
    set dir [file join $::tt::build abort $tag]
    file mkdir $dir
    foreach {name text} [list deck.spice $deck ngspice.log $log] {
        set f [open [file join $dir $name] w]; puts $f $text; close $f
    }
    ::tuvk::measure::aborted $dir
}

tcltest::test abort-1 {an abort at the stop time passes, one before it or a second one fails} -body {
    set deck "t\n.control\ntran 10p 50n\nmeas tran x find v(out) at=1n\n  tran 1n 2.5u 0 1n\n.endc\n.end"
    set at_end "doAnalyses: TRAN:  Timestep too small; time = 5e-08, timestep = 1.25e-23: trouble with node \"xch.vss.t0.m\"\ntran simulation(s) aborted"
    set early "doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 2.5e-23: trouble with node \"n.x27\"\ntran simulation(s) aborted"
    set end2 "doAnalyses: TRAN:  Timestep too small; time = 2.5e-06, timestep = 1e-22: trouble with node \"a\"\ntran simulation(s) aborted"
    list [::tt::abort_case end $deck $at_end] [::tt::abort_case end2 $deck "$at_end\n$end2"] \
        [string match "*time = 2e-08*" [::tt::abort_case early $deck $early]] \
        [string match "*time = 2e-08*" [::tt::abort_case mixed $deck "$at_end\n$early"]] \
        [::tt::abort_case none $deck "tran simulation(s) aborted"] \
        [::tt::abort_case clean $deck "all fine"]
} -result {{} {} 1 1 {tran simulation(s) aborted} {}}

tcltest::test results-1 {run writes its tables for the datasheet: run.tsv, every single-deck measure, the data files its benches wrote (copied)} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -set test -rows gain]
    set build [file join $::tt::build nmosamp]
    set ms [::tuvk::table::read [file join $build measures.tsv] $::tuvk::core::measure_columns]
    set run [lindex [::tuvk::table::read [file join $build run.tsv] $::tuvk::core::run_columns] 0]
    list [dict get $r rc] [lsort -unique [lmap m $ms {dict get $m corner}]] \
        [llength [lsearch -all [lmap m $ms {dict get $m measure}] gain_db]] \
        [expr {[dict get $run started] <= [clock seconds] && [dict get $run decks] == 3}] \
        [lmap f [::tuvk::table::read [file join $build data.tsv] $::tuvk::core::data_columns] {dict get $f file}] \
        [file isfile [file join $build data schematic tt ac ac.txt]]
} -result {0 {ff ss tt} 3 1 {ac.txt ac.txt ac.txt} 1}
