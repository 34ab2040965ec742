# tuvk compare (kit/compare.tcl): two designs' runs side by side, row by row, and one Monte Carlo
# measure of both on one histogram.

# A design folder cmp<x> under the test build with a spec of two rows (a gain and a Monte Carlo
# offset), and a run of it in the test build root: verdicts, run start, per-run offsets in two chunks.
proc ::tt::cmp_design {name gain offsets} {
    set dir [file join $::tt::build compare_src $name]
    file mkdir $dir
    set f [open [file join $dir design.tcl] w]
    puts $f "top x\npins {a b}\nnetlist {x.spice}\nop_sane {}"
    close $f
    set f [open [file join $dir spec.tsv] w]
    fconfigure $f -encoding utf-8
    puts $f "id\tquantity\tcmp\tlimit\tunit\tbrief\trevised\treason\tbench\tmeasure"
    puts $f "gain\tcharge gain\tmin\t4\tmV/fC\t≥ 4 mV/fC\tno\t-\tgain\tgain"
    puts $f "offset\toffset rms\tmax\t2\tmV\t≤ 2 mV\tno\t-\tmc_offset\toffset_rms"
    close $f
    set build [file join $::tt::build $name]
    ::tuvk::table::write [file join $build verdicts.tsv] $::tuvk::verdict::columns [list \
        [dict create row gain corner tt view schematic value $gain unit mV/fC limit >=4 brief - verdict PASS margin 1 note -] \
        [dict create row offset corner mc view schematic value 1 unit mV limit <=2 brief - verdict PASS margin 1 note -]]
    ::tuvk::table::write [file join $build run.tsv] $::tuvk::core::run_columns [list [dict create started 0 seconds 1 decks 2]]
    foreach k {0 1} part [list [lrange $offsets 0 1] [lrange $offsets 2 end]] {
        set dir [file join $build schematic mc mc_offset chunk$k]
        file mkdir $dir
        set f [open [file join $dir measures.txt] w]
        puts $f "tuvk_seed [expr {$k + 1}]\n[join [lmap v $part {string cat "offset $v"}] \n]\noffset \ntuvk_done 1"
        close $f
    }
    file join $::tt::build compare_src $name
}

tcltest::test compare-1 {both runs row by row in the first design's order, each cell value and verdict; both designs' per-run offsets (every chunk, in the spec row's unit, an empty value skipped) on one histogram} -body {
    set a [::tt::cmp_design cmpa 4.9 {1e-5 -2e-5 3e-5 0}]
    set b [::tt::cmp_design cmpb 5.4 {1e-3 -1e-3 2e-3}]
    set r [::tt::tuvk compare -design $a -with $b]
    set md [::tuvk::phys::slurp [file join $::tt::build cmpa compare_cmpb.md]]
    list [dict get $r rc] [file isfile [file join $::tt::build cmpa compare_cmpb.png]] \
        [regexp -line {^\| gain \| ≥ 4 mV/fC \| >= ?4 \| tt \| schematic \| 4.9 PASS \| 5.4 PASS \| mV/fC \|$} $md] \
        [string match "*cmpa: 4 runs, mean 0.005, rms 0.01871; cmpb: 3 runs, mean 0.6667, rms 1.414*" $md]
} -result {0 1 1 1}

tcltest::test compare-2 {a design without the Monte Carlo run, or a -hist that no spec row judges, is one line} -body {
    set a [::tt::cmp_design cmpa 4.9 {1e-5 -2e-5}]
    set r1 [::tt::tuvk compare -design $a -with [::tt::design rc]]
    set r2 [::tt::tuvk compare -design $a -with $a -hist gain.noise]
    list [dict get $r1 rc] [string match "*compare: no Monte Carlo of mc_offset in *rc/schematic/mc/mc_offset*" [dict get $r1 err]] \
        [dict get $r2 rc] [string match "*compare: no row of the spec judges gain's noise*" [dict get $r2 err]]
} -result {2 1 2 1}
