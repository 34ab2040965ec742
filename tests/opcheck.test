# Operating-point checks (kit/opcheck.tcl): a point outside the design's op_sane is solved again by
# another route, and when no route gives a sane point the row is an ERROR naming deck, run, seed and
# node, never a value. The latch design has three DC solutions; its nodeset starts Newton in the
# wrong one.

tcltest::test opcheck-1 {a misleading nodeset: the point is re-solved by the supply-ramp route, the value is the sane one and the note says so} -body {
    set r [::tt::tuvk run -design [::tt::design latch] -set test -rows state]
    set v [::tt::verdict latch state tt]
    set decks [::tuvk::table::read [file join $::tt::build latch decks.tsv] $::tuvk::core::deck_columns]
    set first [::tuvk::opcheck::judge [::tuvk::design::load [::tt::design latch] $::tt::build] \
        [file join $::tt::build latch schematic tt state] opcheck.route1.txt]
    list [dict get $r rc] [dict get $v verdict] [expr {abs([dict get $v value]) < 0.01}] \
        [string match "1 run(s) re-solved: supply-ramp*" [dict get $v note]] [dict get [lindex $decks 0] route] \
        [llength [dict get $first bad]] [regexp {op checks: 1 operating points checked.*1 run\(s\) re-solved} [dict get $r out]]
} -result {0 PASS 1 1 2 1 1}

tcltest::test opcheck-2 {no route gives a sane point: ERROR naming the deck, seed and node, after all three routes} -body {
    set r [::tt::tuvk run -design [::tt::design latch] -set test -rows stuck]
    set v [::tt::verdict latch stuck tt]
    set decks [::tuvk::table::read [file join $::tt::build latch decks.tsv] $::tuvk::core::deck_columns]
    list [dict get $r rc] [dict get $v verdict] [dict get $v value] [dict get [lindex $decks 0] route] \
        [string match "operating point not physical after routes 1-3: the run seed 1, operating point 1: v(q) = *build/tests/latch/schematic/tt/stuck" [dict get $v note]]
} -result {1 ERROR - 3 1}

tcltest::test opcheck-3 {Monte Carlo decks: the ERROR names the run and the chunk's seed; every chunk keeps its own routes} -body {
    set r [::tt::tuvk run -design [::tt::design latch] -set test -rows stuckmc -seed 7 -runs 15]
    set v [::tt::verdict latch stuckmc mc]
    set files [lmap k {0 1} { lsort [glob -tails -directory [file join $::tt::build latch schematic mc stuckmc chunk$k] deck*.spice] }]
    list [dict get $r rc] [dict get $v verdict] [string match "*after routes 1-3: run 0 seed 7, operating point 1: v(q) = * (8 of 8 points bad) in *stuckmc/chunk0" [dict get $v note]] $files
} -result {1 ERROR 1 {{deck.route2.spice deck.route3.spice deck.spice} {deck.route2.spice deck.route3.spice deck.spice}}}

tcltest::test opcheck-4 {the records: an op after op and tran, an op before ac and noise, route lines after every reset} -body {
    set d [::tuvk::design::load [::tt::design latch] $::tt::build]
    set b [dict create file x.spice pre {{X1 q qb vdd 0 latch} {Vdd vdd 0 3.3}} permeasures {}]
    set body [::tuvk::opcheck::instrument $d $b {op {tran 1n 10n} reset {ac dec 10 1 1k}} 2]
    list [lsearch -all $body op] [lsearch -all -glob $body optran*] [lsearch -inline -all -glob $body {let tuvk_q = *}]
} -result {{4 22} {3 21} {{let tuvk_q = (v(q))} {let tuvk_q = (-i(vdd))} {let tuvk_q = (v(q))[0]} {let tuvk_q = (-i(vdd))[0]} {let tuvk_q = (v(q))} {let tuvk_q = (-i(vdd))}}}

tcltest::test opcheck-5 {bad op_sane input is one line naming design.tcl} -body {
    set res {}
    foreach {spec why} {
        {}                              "missing key 'op_sane'"
        {v(q) {0.3 0.1} "r"}            "must be two numbers lo < hi"
        {w(q) {0 1} "r"}                "is not v(<net>) or i(<pin>)"
        {i(nope) {0 1} "r"}             "'nope' is not a pin of latch"
        {v(q) {0 1}}                    "must be triples"
    } {
        set d [dict create file design.tcl top latch pins {q qb vdd vss} op_sane $spec]
        catch {::tuvk::opcheck::windows $d} msg
        lappend res [string match "design.tcl: *$why*" $msg]
    }
    set res
} -result {1 1 1 1 1}
