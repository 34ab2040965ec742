# Decks and measures: corner generation, measure parsing, the RC answer, Monte Carlo chunks.

# Corner dict of a design's corners.tsv by name.
proc ::tt::corner {file name} {
    lindex [::tuvk::corners::select [::tuvk::corners::load $file] "" $name $file] 0
}

# Text of a file.
proc ::tt::slurp {file} {
    set f [open $file]
    set t [read $f]
    close $f
    return $t
}

tcltest::test deck-ff-1 {a deck at ff includes mos_ff, res_bcs, cap_bcs, its VDD and temperature, and the .spiceinit} -body {
    set r [::tt::tuvk decks -design [::tt::design nmosamp] -corners ff -rows current]
    set deck [lindex [split [dict get $r out] \n] 0]
    set text [::tt::slurp $deck]
    set c [::tt::corner [::tt::design nmosamp]/corners.tsv ff]
    set models [file join [::tuvk::pdk::ngspice_dir] models]
    list [dict get $r rc] \
        [string match "*\n.lib $models/cornerMOShv.lib [dict get $c mos]\n*" $text] \
        [string match "*\n.lib $models/cornerRES.lib [dict get $c res]\n*" $text] \
        [string match "*\n.lib $models/cornerCAP.lib [dict get $c cap]\n*" $text] \
        [string match "*\n.param vdd=[dict get $c vdd]\n.temp [dict get $c temp]\n*" $text] \
        [string match {*set tuvk_corner = "ff"*} $text] \
        [expr {[::tt::slurp [file join [file dirname $deck] .spiceinit]] eq [::tt::slurp [file join [::tuvk::pdk::ngspice_dir] .spiceinit]]}]
} -result {0 1 1 1 1 1 1}

tcltest::test corner-id-1 {with supply, temperature, R and C equal, Id(ff) > Id(tt) > Id(ss)} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -cornerfile tests/cases/corners_mos.tsv -set test -rows current]
    lassign [lmap c {ff tt ss} { dict get [::tt::verdict nmosamp current $c] value }] ff tt ss
    list [dict get $r rc] [expr {$ff > $tt}] [expr {$tt > $ss}]
} -result {0 1 1}

tcltest::test measure-read-1 {measures.txt: a scalar, an empty value and a per-run list} -body {
    set v [::tuvk::measure::read tests/cases/measures_sample.txt]
    list [dict get $v gain] [dict get $v empty] [dict get $v vout]
} -result {4.5e12 {{}} {1.0 1.5 2.0}}

tcltest::test measure-read-2 {a declared measure that came back empty is reported, a good list is not} -body {
    set v [::tuvk::measure::read tests/cases/measures_sample.txt]
    list [::tuvk::measure::missing $v {measures {gain empty} permeasures {}} 1] \
         [::tuvk::measure::missing $v {measures gain permeasures vout} 3] \
         [::tuvk::measure::missing $v {measures gain permeasures vout} 4]
} -result {{measure 'empty' missing or not one number} {} {per-run measure 'vout' has 3 numbers, expected 4}}

# R and C as written in the RC netlist, in ohm and farad.
proc ::tt::rc_product {} {
    set t [::tt::slurp [::tt::design rc]/rcnet.spice]
    regexp -line {^R1 \S+ \S+ ([0-9.]+)k$} $t -> r
    regexp -line {^C1 \S+ \S+ ([0-9.]+)p$} $t -> c
    expr {$r * 1e3 * $c * 1e-12}
}

tcltest::test rc-t50-1 {RC step: measured 50 % delay equals RC ln 2 within 1 %} -body {
    set r [::tt::tuvk run -design [::tt::design rc] -corners tt]
    set t50 [expr {[dict get [::tt::verdict rc t50 tt] value] * 1e-9}]
    set want [expr {[::tt::rc_product] * log(2)}]
    list [dict get $r rc] [expr {abs($t50 - $want) / $want < 0.01}]
} -result {0 1}

tcltest::test shares-1 {N runs split into chunks of at most 10, nearly equal, adding up to N} -body {
    list [::tuvk::deck::shares 10] [::tuvk::deck::shares 3] [::tuvk::deck::shares 25] [llength [::tuvk::deck::shares 500]]
} -result {10 3 {9 8 8} 50}

# Per-run values of every chunk of a Monte Carlo bench in a test build, one list per chunk.
proc ::tt::chunk_values {name corner bench measure} {
    lmap dir [lsort -dictionary [glob -directory [file join $::tt::build $name schematic $corner $bench] chunk*]] {
        dict get [::tuvk::measure::read [file join $dir measures.txt]] $measure
    }
}

tcltest::test mc-1 {-runs 25: three decks of at most 10, seeds base+k, all runs distinct, sigma from all 25} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -rows offset -runs 25 -jobs 2 -seed 100]
    set decks [::tuvk::table::read [file join $::tt::build nmosamp decks.tsv] $::tuvk::core::deck_columns]
    set chunks [::tt::chunk_values nmosamp mc mc vout]
    set all [concat {*}$chunks]
    set sigma [expr {[::math::statistics::stdev $all] * 1e3}]
    list [dict get $r rc] [lmap d $decks {dict get $d seed}] [lmap d $decks {dict get $d runs}] \
        [llength [lsort -unique $all]] \
        [expr {abs([dict get [::tt::verdict nmosamp offset mc] value] - $sigma) <= 1e-3 * $sigma}]
} -result {0 {100 101 102} {9 8 8} 25 1}

tcltest::test mc-2 {fixed seeds: the same run repeats exactly (also with another -jobs), another base seed gives other samples} -body {
    ::tt::tuvk run -design [::tt::design nmosamp] -views schematic -rows offset -runs 12 -jobs 2 -seed 5
    set a [::tt::chunk_values nmosamp mc mc vout]
    ::tt::tuvk run -design [::tt::design nmosamp] -views schematic -rows offset -runs 12 -jobs 1 -seed 5
    set b [::tt::chunk_values nmosamp mc mc vout]
    ::tt::tuvk run -design [::tt::design nmosamp] -views schematic -rows offset -runs 12 -jobs 2 -seed 6
    set c [::tt::chunk_values nmosamp mc mc vout]
    list [expr {$a eq $b}] [expr {$a ne $c}] [expr {[lindex $c 0] eq [lindex $a 1]}]
} -result {1 1 1}

tcltest::test deck-nodeset-1 {design.tcl's nodeset is in every deck as one .nodeset line before the control block} -body {
    set r [::tt::tuvk decks -design [::tt::design nmosamp] -corners tt -rows current]
    set text [::tt::slurp [lindex [split [dict get $r out] \n] 0]]
    list [dict get $r rc] [regexp -all -line {^\.nodeset v\(out\)=1\.0$} $text] \
        [expr {[string first .nodeset $text] < [string first .control $text]}]
} -result {0 1 1}

tcltest::test producers-1 {-producers 0 leaves out the rows of producer steps (a run at extra corners in its own build root); 1 judges them (an ERROR without the step's measures); another value is bad input} -body {
    set spec tests/cases/spec_producer.tsv
    file delete -force [file join $::tt::build nmosamp layout]
    set without [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -spec $spec -corners tt -producers 0]
    set rows0 [lmap v [::tt::verdicts nmosamp] {dict get $v row}]
    set with [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -spec $spec -corners tt]
    set area [lindex [lmap v [::tt::verdicts nmosamp] { if {[dict get $v row] eq "area"} { dict get $v verdict } else continue }] 0]
    set bad [::tt::tuvk run -design [::tt::design nmosamp] -spec $spec -corners tt -producers 2]
    list [dict get $without rc] $rows0 [dict get $with rc] $area [dict get $bad rc] [string match "*-producers '2' must be 0 or 1" [dict get $bad err]]
} -result {0 current 1 ERROR 2 1}

tcltest::test deck-hbt-1 {a corner file with the hbt column loads that cornerHBT.lib section (fasttia at ff: hbt_bcs); one without it loads none (nmosamp)} -body {
    set r [::tt::tuvk decks -design designs/fasttia -corners ff -rows current]
    set text [::tt::slurp [lindex [split [dict get $r out] \n] 0]]
    set r2 [::tt::tuvk decks -design [::tt::design nmosamp] -corners ff -rows current]
    set text2 [::tt::slurp [lindex [split [dict get $r2 out] \n] 0]]
    set models [file join [::tuvk::pdk::ngspice_dir] models]
    list [dict get $r rc] [string match "*\n.lib $models/cornerHBT.lib hbt_bcs\n*" $text] [string match "*cornerHBT*" $text2]
} -result {0 1 0}
