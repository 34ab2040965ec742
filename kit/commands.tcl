# The core commands: check (inputs only), decks (write decks), run (simulate and judge), commands.
namespace eval ::tuvk::core {
    # Columns of build/<name>/decks.tsv.
    variable deck_columns {deck seed runs rc seconds route}
    # Columns of the run's other tables: its start and wall time, every single-deck measure, and the
    # data files its decks wrote (copied under build/<name>/data/), which the datasheet reads.
    variable run_columns {started seconds decks}
    variable measure_columns {view corner bench measure value}
    variable data_columns {view corner bench file}
    # Options shared by check, decks and run.
    variable optlist {
        {design.arg     ""          "design folder, e.g. designs/refchan"}
        {set.arg        main        "corner set: test, main or mc (mc runs only Monte Carlo rows)"}
        {corners.arg    ""          "comma list of corner names instead of a set"}
        {rows.arg       ""          "comma list of spec row ids (others are left out)"}
        {views.arg      ""          "comma list of views (default: every view the design declares)"}
        {jobs.arg       0           "parallel ngspice jobs (0 = nproc)"}
        {timeout.arg    300         "seconds per deck unless the bench declares @timeout"}
        {runs.arg       0           "Monte Carlo runs per bench (0 = the bench's @runs, else 100)"}
        {seed.arg       1           "base seed; chunk k of a Monte Carlo bench uses seed+k"}
        {spec.arg       ""          "spec table (default <design>/spec.tsv)"}
        {cornerfile.arg ""          "corner list (default <design>/corners.tsv)"}
        {build.arg      build       "build root"}
        {producers.arg  1           "1: judge the rows of producer steps (layout, ...); 0: leave them out (a run at extra corners in a build root of its own, which has no such step)"}
    }
}

# Parse options and load the design only (so run can remove stale results before anything else).
proc ::tuvk::core::options {cmd arglist} {
    variable optlist
    set o [::tuvk::options $cmd $arglist $optlist]
    if {[dict get $o design] eq ""} { ::tuvk::fail "$cmd: -design designs/<name> is required" }
    foreach k {jobs timeout runs seed} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 0} { ::tuvk::fail "$cmd: -$k '[dict get $o $k]' is not a whole number" }
    }
    if {[dict get $o producers] ni {0 1}} { ::tuvk::fail "$cmd: -producers '[dict get $o producers]' must be 0 or 1" }
    if {[dict get $o jobs] == 0} { dict set o jobs [::tuvk::run::nproc] }
    dict set o d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    if {[dict get $o views] eq ""} { dict set o views [join [::tuvk::design::views [dict get $o d]] ,] }
    foreach {k f} {spec spec.tsv cornerfile corners.tsv} {
        if {[dict get $o $k] eq ""} { dict set o $k [file join [dict get $o d dir] $f] }
    }
    return $o
}

# Load spec, corners, views and benches, and list every (row, corner, view) cell to judge.
proc ::tuvk::core::setup {o} {
    set d [dict get $o d]
    set rows [::tuvk::spec::select [::tuvk::spec::load [dict get $o spec]] [dict get $o rows] [dict get $o spec]]
    dict set o cornerlist [::tuvk::corners::load [dict get $o cornerfile]]
    dict set o views [split [dict get $o views] ,]
    foreach v [dict get $o views] { ::tuvk::design::netlist $d $v }
    dict set o benches [::tuvk::core::benches $d $rows [dict get $o spec]]
    if {[dict get $o set] eq "mc"} {
        set rows [lmap r $rows { if {[::tuvk::core::is_mc $o $r]} { set r } else continue }]
    }
    if {![dict get $o producers]} {
        set rows [lmap r $rows { if {[dict get $o benches [dict get $r bench]] ne "producer"} { set r } else continue }]
    }
    dict set o rows $rows
    dict set o cells [concat {*}[lmap r $rows { ::tuvk::core::cells $o $r }]]
    return $o
}

# Parse each bench the rows name (a bench file or a producer step), checking the row's measure exists.
proc ::tuvk::core::benches {d rows specfile} {
    set benches [dict create]
    foreach r $rows {
        set bench [dict get $r bench]
        set where "$specfile line [dict get $r line] (row '[dict get $r id]')"
        set file [::tuvk::deck::bench_file $d $bench]
        if {[file isfile $file]} {
            if {![dict exists $benches $bench]} { dict set benches $bench [::tuvk::deck::load $d $file] }
            set answers [::tuvk::deck::answers [dict get $benches $bench]]
            if {[dict get $r measure] ni $answers} { ::tuvk::fail "$where: bench $file does not declare measure '[dict get $r measure]' (it gives: [join $answers {, }])" }
        } elseif {[info commands ::tuvk::cmd::$bench] ne "" || [file isfile [file join [dict get $d build] $bench measures.txt]]} {
            dict set benches $bench producer
        } else {
            ::tuvk::fail "$where: bench '$bench' has no file $file and is no producer step (leave the row out with -rows)"
        }
    }
    return $benches
}

# Is the row's bench a Monte Carlo bench?
proc ::tuvk::core::is_mc {o r} {
    set b [dict get $o benches [dict get $r bench]]
    expr {$b ne "producer" && [::tuvk::deck::is_mc $b]}
}

# Cells of one row: a producer step gives one; a bench gives its corners x views (Monte Carlo: set mc).
proc ::tuvk::core::cells {o r} {
    if {[dict get $o benches [dict get $r bench]] eq "producer"} {
        return [list [list $r - [dict get $r bench]]]
    }
    set set [expr {[::tuvk::core::is_mc $o $r] ? "mc" : [dict get $o set]}]
    set corners [::tuvk::corners::select [dict get $o cornerlist] $set [dict get $o corners] [dict get $o cornerfile]]
    if {$corners eq ""} { ::tuvk::fail "[dict get $o cornerfile]: no corner in set '$set' (needed by row '[dict get $r id]')" }
    set cells {}
    foreach v [dict get $o views] {
        foreach c $corners { lappend cells [list $r $c $v] }
    }
    return $cells
}

# The decks for every distinct (view, corner, bench), or the reason a view cannot run.
proc ::tuvk::core::plan {o} {
    set d [dict get $o d]
    set units [dict create]
    foreach cell [dict get $o cells] {
        lassign $cell r c v
        if {$c eq "-"} continue
        set key [list $v [dict get $c name] [dict get $r bench]]
        if {[dict exists $units $key]} continue
        set why [::tuvk::design::netlist_problem $d $v]
        if {$why ne "" && $v eq "schematic"} { ::tuvk::fail "[dict get $d file]: $why" }
        dict set units $key [expr {$why ne "" ? [dict create ok 0 reason $why] : [::tuvk::core::decks $o $v $c [dict get $r bench]]}]
    }
    return $units
}

# Decks of one bench at one corner and view: one deck, or one per Monte Carlo chunk with seed base+k.
proc ::tuvk::core::decks {o view c bench} {
    set d [dict get $o d]
    set b [dict get $o benches $bench]
    set base [dict create design $d bench $b corner $c view $view netlist [::tuvk::design::netlist $d $view] \
        nodeset [expr {[dict exists $d nodeset] ? [dict get $d nodeset] : {}}] \
        timeout [expr {[dict get $b timeout] ne "" ? [dict get $b timeout] : [dict get $o timeout]}]]
    if {![::tuvk::deck::is_mc $b]} {
        return [list [dict merge $base [dict create chunk "" seed [dict get $o seed] runs 1 \
                    dir [::tuvk::deck::dir $d $view [dict get $c name] $bench ""]]]]
    }
    set runs [expr {[dict get $o runs] ? [dict get $o runs] : ([dict get $b runs] ne "" ? [dict get $b runs] : 100)}]
    set k -1
    lmap share [::tuvk::deck::shares $runs] {
        incr k
        dict merge $base [dict create chunk $k seed [expr {[dict get $o seed] + $k}] runs $share \
                    dir [::tuvk::deck::dir $d $view [dict get $c name] $bench $k]]
    }
}

# All deck dicts of a plan.
proc ::tuvk::core::all_decks {units} {
    concat {*}[lmap u [dict values $units] { if {[dict exists $u ok]} continue; set u }]
}

# Check every input of a design without simulating: spec, corners, design, benches, views.
proc ::tuvk::cmd::check {args} {
    set o [::tuvk::core::setup [::tuvk::core::options check $args]]
    ::tuvk::core::plan $o
    puts "tuvk: [dict get $o d name]: [llength [dict get $o rows]] rows, [llength [dict get $o cells]] cells, inputs OK"
    return 0
}

# Write the decks of a run without simulating them (to inspect or run by hand).
proc ::tuvk::cmd::decks {args} {
    set o [::tuvk::core::setup [::tuvk::core::options decks $args]]
    foreach deck [::tuvk::core::all_decks [::tuvk::core::plan $o]] {
        ::tuvk::deck::write $deck
        puts [file join [dict get $deck dir] deck.spice]
    }
    return 0
}

# Simulate every cell, judge it, print the table, write verdicts.tsv; exit 1 on any FAIL or ERROR.
proc ::tuvk::cmd::run {args} {
    set o [::tuvk::core::options run $args]
    set build [dict get $o d build]
    file delete [file join $build verdicts.tsv] [file join $build decks.tsv] [file join $build run.tsv] \
        [file join $build measures.tsv] [file join $build data.tsv]
    file delete -force [file join $build data]
    set o [::tuvk::core::setup $o]
    ::tuvk::run::require_tools
    set units [::tuvk::core::plan $o]
    set decks [::tuvk::core::all_decks $units]
    foreach deck $decks { ::tuvk::deck::write $deck }
    set t0 [clock milliseconds]
    set started [clock seconds]
    set ran [::tuvk::run::decks [::tuvk::run::longest_first $decks] [dict get $o jobs]]
    puts [format "tuvk: %d decks, %d jobs, %.1f s" [llength $decks] [dict get $o jobs] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set outcomes [::tuvk::core::outcomes $units $ran]
    set verdicts [lmap cell [dict get $o cells] { ::tuvk::core::judge_cell $o $outcomes $cell }]
    ::tuvk::core::write_decks $build $decks $ran
    ::tuvk::core::write_results $build $units $outcomes
    ::tuvk::table::write [file join $build run.tsv] $::tuvk::core::run_columns [list [dict create \
        started $started seconds [expr {[clock seconds] - $started}] decks [llength $decks]]]
    puts [::tuvk::core::op_summary $outcomes]
    ::tuvk::verdict::print $verdicts
    ::tuvk::verdict::write [file join $build verdicts.tsv] $verdicts
    set d [dict get $o d]
    set n [::tuvk::unmet::count $verdicts [::tuvk::unmet::load $d [::tuvk::spec::load [file join [dict get $d dir] spec.tsv]]]]
    foreach l [::tuvk::unmet::met_lines $d $n] { puts $l }
    puts "verdicts: [dict get $n PASS] PASS, [dict get $n FAIL] FAIL, [dict get $n ERROR] ERROR, [dict get $n LISTED] FAIL listed as not yet met ([file join $build verdicts.tsv])"
    expr {[dict get $n FAIL] + [dict get $n ERROR] + [llength [dict get $n met]] > 0}
}

# Outcome of every (view, corner, bench): its decks' results merged, or the plan's reason.
proc ::tuvk::core::outcomes {units ran} {
    dict map {key u} $units {
        if {[dict exists $u ok]} { set u } else {
            ::tuvk::measure::merge $u [lmap deck $u { ::tuvk::measure::deck $deck [dict get $ran [dict get $deck dir]] }]
        }
    }
}

# Judge one cell against the outcome that serves it.
proc ::tuvk::core::judge_cell {o outcomes cell} {
    lassign $cell r c v
    if {$c eq "-"} {
        return [::tuvk::verdict::judge $r - $v [::tuvk::measure::producer [dict get $o d] [dict get $r bench] [dict get $r measure]]]
    }
    ::tuvk::verdict::judge $r [dict get $c name] $v [dict get $outcomes [list $v [dict get $c name] [dict get $r bench]]]
}

# Record every deck run (folder, seed, runs, exit status, seconds, operating-point route) in
# build/<name>/decks.tsv.
proc ::tuvk::core::write_decks {build decks ran} {
    set rows [lmap deck $decks {
        lassign [dict get $ran [dict get $deck dir]] rc secs route
        dict create deck [string range [dict get $deck dir] [string length $build/] end] \
            seed [dict get $deck seed] runs [dict get $deck runs] rc $rc seconds $secs route $route
    }]
    ::tuvk::table::write [file join $build decks.tsv] $::tuvk::core::deck_columns $rows
}

# The run's results as tables for the datasheet: every measure of a single-deck outcome
# (measures.tsv) and every data file its deck wrote, copied to data/<view>/<corner>/<bench>/ (data.tsv).
proc ::tuvk::core::write_results {build units outcomes} {
    set ms {}
    set files {}
    dict for {key u} $units {
        lassign $key view corner bench
        if {[dict exists $u ok] || [llength $u] != 1 || [dict get [lindex $u 0] chunk] ne ""} continue
        set o [dict get $outcomes $key]
        if {![dict get $o ok]} continue
        dict for {m v} [dict get $o values] { lappend ms [dict create view $view corner $corner bench $bench measure $m value $v] }
        set dir [dict get [lindex $u 0] dir]
        set to [file join $build data $view $corner $bench]
        foreach f [lsort [glob -nocomplain -tails -directory $dir *.txt]] {
            if {[string match measures* $f] || [string match opcheck* $f]} continue
            file mkdir $to
            file copy -force [file join $dir $f] [file join $to $f]
            lappend files [dict create view $view corner $corner bench $bench file $f]
        }
    }
    ::tuvk::table::write [file join $build measures.tsv] $::tuvk::core::measure_columns $ms
    ::tuvk::table::write [file join $build data.tsv] $::tuvk::core::data_columns $files
}

# One line on the operating points of a run: how many were checked, how many runs a later route
# had to solve again (kit/opcheck.tcl), how many outcomes failed.
proc ::tuvk::core::op_summary {outcomes} {
    set op {}
    set failed 0
    dict for {key u} $outcomes {
        if {[dict get $u ok]} { set op [::tuvk::measure::op_sum $op [dict get $u op]] } else { incr failed }
    }
    if {$op eq ""} { return "op checks: no deck gave values ($failed failed)" }
    format "op checks: %d operating points checked against op_sane; %d run(s) re-solved by a later route; %d bench run(s) failed (ERROR rows name them)" \
        [dict get $op checked] [dict get $op resolved] $failed
}

# List the commands the kit knows (the Makefile asks whether 'datasheet' exists yet).
proc ::tuvk::cmd::commands {args} {
    puts [join [::tuvk::commands] \n]
    return 0
}
