# Yield: a Monte Carlo with process and mismatch variation, each spec row judged per run.
# An ordinary bench gives one value per deck, so the kit loops its control body once per run
# (the measurement logic stays in one place, the bench); a Monte Carlo bench runs as it is.
package require math::statistics
namespace eval ::tuvk::yield {
    variable columns {row view quantity unit limit source n pass pass_pct ci95_lo ci95_hi mean sigma cpk seeds note}
    # two-sided 95 %: the standard normal quantile 0.975
    variable z 1.959963984540054
    # run r of a chunk with seed s draws with seed runbase*s + r; a chunk may hold fewer runs than this
    variable runbase 1000
    # columns of yield/run.tsv
    variable run_columns {runs seed jobs corner views seconds}
}
namespace eval ::tuvk::cmd {}

# Wilson score interval {lo hi} of a pass fraction k/n at 95 % (good near 0 and 1, unlike p +- z sigma).
proc ::tuvk::yield::wilson {k n} {
    variable z
    if {$n == 0} { return {0.0 1.0} }
    set p [expr {double($k) / $n}]
    set d [expr {1 + $z * $z / $n}]
    set c [expr {($p + $z * $z / (2.0 * $n)) / $d}]
    set h [expr {$z * sqrt($p * (1 - $p) / $n + $z * $z / (4.0 * $n * $n)) / $d}]
    list [expr {max(0.0, $c - $h)}] [expr {min(1.0, $c + $h)}]
}

# Process capability against the row's bounds: one-sided for min or max, the worse side for a range.
proc ::tuvk::yield::cpk {mean sigma lo hi} {
    if {$sigma eq "" || $sigma <= 0} { return "" }
    set c {}
    if {$lo ne ""} { lappend c [expr {($mean - $lo) / (3.0 * $sigma)}] }
    if {$hi ne ""} { lappend c [expr {($hi - $mean) / (3.0 * $sigma)}] }
    tcl::mathfunc::min {*}$c
}

# Which per-run measure serves a row, and whether to take its magnitude: one run's x_rms is |x|,
# its x_mean, x_min and x_max are x. Returns {name abs}.
proc ::tuvk::yield::per_run {measure permeasures where} {
    if {$measure in $permeasures} { return [list $measure 0] }
    if {[regexp {^(.+)_(rms|mean|min|max)$} $measure -> x stat] && $x in $permeasures} {
        return [list $x [expr {$stat eq "rms"}]]
    }
    ::tuvk::fail "$where: measure '$measure' has no per-run value (a Monte Carlo row needs x_rms, x_mean, x_min or x_max)"
}

# Statistics of one row over its per-run values (in the row's unit): dict of yield.tsv fields.
proc ::tuvk::yield::row_stats {r values} {
    lassign [::tuvk::spec::bounds $r] lo hi
    set n [llength $values]
    set k 0
    foreach x $values { incr k [expr {[::tuvk::verdict::margin $x $lo $hi] >= 0}] }
    lassign [::tuvk::yield::wilson $k $n] clo chi
    set mean [::math::statistics::mean $values]
    set sigma [expr {$n > 1 ? [::math::statistics::stdev $values] : ""}]
    set cpk [::tuvk::yield::cpk $mean $sigma $lo $hi]
    dict create n $n pass $k pass_pct [format %.1f [expr {100.0 * $k / $n}]] \
        ci95_lo [format %.1f [expr {100 * $clo}]] ci95_hi [format %.1f [expr {100 * $chi}]] \
        mean [format %.4g $mean] sigma [expr {$sigma eq "" ? "-" : [format %.3g $sigma]}] \
        cpk [expr {$cpk eq "" ? "-" : [format %.2f $cpk]}]
}

# An ordinary bench as a Monte Carlo bench: its control body once per run, its measures echoed per run.
# Every reset of run r (the one that starts the run and the bench's own) is preceded by the same
# setseed, so all analyses of one run see the same device draw; destroy all frees the run's plots.
proc ::tuvk::yield::looped {b} {
    variable runbase
    set body [list "* --- tuvk yield: the bench body once per run, seed $runbase*tuvk_seed + run ---" \
        "let tuvk_run = 0" "while tuvk_run < tuvk_runs" \
        "let tuvk_rseed = $runbase*tuvk_seed + tuvk_run" {setseed $&tuvk_rseed} reset]
    foreach line [dict get $b body] {
        if {[string tolower [string trim $line]] eq "reset"} { lappend body {setseed $&tuvk_rseed} }
        lappend body $line
    }
    foreach m [dict get $b measures] { lappend body [format {echo "%s $&%s" >> measures.txt} $m $m] }
    lappend body "destroy all" "let tuvk_run = tuvk_run + 1" end
    dict replace $b body $body permeasures [dict get $b measures] measures {} looped 1
}

# Options of tuvk yield.
proc ::tuvk::yield::options {arglist} {
    set o [::tuvk::options yield $arglist {
        {design.arg     ""    "design folder, e.g. designs/refchan"}
        {views.arg      ""    "comma list of views, each run with the same draws (default: every view the design declares)"}
        {runs.arg       40    "Monte Carlo runs (each bench)"}
        {seed.arg       1     "base seed; chunk k uses seed+k, its run r draws with 1000*(seed+k)+r"}
        {jobs.arg       0     "parallel ngspice jobs (0 = nproc)"}
        {timeout.arg    300   "seconds per run unless the bench declares @timeout (a deck gets this times its runs)"}
        {build.arg      build "build root"}
        {main.arg       ""    "build root of the main run whose verdicts give the rows without Monte Carlo (default: -build)"}
    }]
    if {[dict get $o design] eq ""} { ::tuvk::fail "yield: -design designs/<name> is required" }
    foreach k {runs seed jobs timeout} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < ($k eq "runs")} { ::tuvk::fail "yield: -$k '[dict get $o $k]' is not a whole number[expr {$k eq "runs" ? " above 0" : ""}]" }
    }
    if {[dict get $o jobs] == 0} { dict set o jobs [::tuvk::run::nproc] }
    dict set o d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    dict set o views [expr {[dict get $o views] eq "" ? [::tuvk::design::views [dict get $o d]] : [split [dict get $o views] ,]}]
    foreach v [dict get $o views] { ::tuvk::design::netlist [dict get $o d] $v }
    return $o
}

# The design's yield setup: Monte Carlo rows, the rows taken from the main run, the one yield corner.
proc ::tuvk::yield::setup {o} {
    set d [dict get $o d]
    foreach key {yield_rows yield_typical} {
        if {![dict exists $d $key]} { ::tuvk::fail "[dict get $d file]: missing key '$key' (needed by tuvk yield)" }
    }
    set specfile [file join [dict get $d dir] spec.tsv]
    set rows [::tuvk::spec::load $specfile]
    set ids [lmap r $rows {dict get $r id}]
    foreach id [dict get $d yield_rows] {
        if {$id ni $ids} { ::tuvk::fail "[dict get $d file]: yield_rows names '$id', which is not a row of $specfile" }
    }
    set cfile [file join [dict get $d dir] corners.tsv]
    set corners [::tuvk::corners::select [::tuvk::corners::load $cfile] yield "" $cfile]
    if {[llength $corners] != 1} { ::tuvk::fail "$cfile: tuvk yield needs exactly one corner in set 'yield', found [llength $corners]" }
    dict set o rows $rows
    dict set o corner [lindex $corners 0]
    dict set o specfile $specfile
    dict set o benches [::tuvk::yield::benches $d $rows [dict get $d yield_rows] $specfile]
    return $o
}

# Parsed benches of the Monte Carlo rows, an ordinary bench already looped per run.
proc ::tuvk::yield::benches {d rows mcrows specfile} {
    set benches [dict create]
    foreach r $rows {
        if {[dict get $r id] ni $mcrows || [dict exists $benches [dict get $r bench]]} continue
        set file [::tuvk::deck::bench_file $d [dict get $r bench]]
        if {![file isfile $file]} { ::tuvk::fail "$specfile line [dict get $r line]: row '[dict get $r id]' is in yield_rows but its bench is no bench file" }
        set b [::tuvk::deck::load $d $file]
        dict set benches [dict get $r bench] [expr {[::tuvk::deck::is_mc $b] ? $b : [::tuvk::yield::looped $b]}]
    }
    return $benches
}

# Count runs done so far from the chunks' measures.txt and print runs done / total every few seconds.
proc ::tuvk::yield::progress {decks total t0} {
    variable shown
    variable timer
    set done 0
    foreach deck $decks {
        set file [file join [dict get $deck dir] measures.txt]
        if {![file isfile $file]} continue
        set first [lindex [dict get $deck bench permeasures] 0]
        set f [open $file]
        incr done [llength [lsearch -all [split [read $f] \n] "$first *"]]
        close $f
    }
    if {$done != $shown} {
        puts stderr [format "yield: %d/%d runs done (%.0f s)" $done $total [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set shown $done
    }
    set timer [after 3000 [list ::tuvk::yield::progress $decks $total $t0]]
}

# Run every Monte Carlo bench at the yield corner in every view; dict {view bench} -> merged outcome
# (kit's strict checks), or the reason a view's netlist cannot be used.
proc ::tuvk::yield::simulate {o} {
    variable runbase
    variable shown 0
    set c [dict get $o corner]
    set d [dict get $o d]
    set decks {}
    set units [dict create]
    set failed [dict create]
    foreach view [dict get $o views] {
        set why [::tuvk::design::netlist_problem $d $view]
        foreach bench [dict keys [dict get $o benches]] {
            if {$why ne ""} { dict set failed [list $view $bench] [dict create ok 0 reason $why values {}]; continue }
            # the time-out is per run here: a chunk of n runs gets n times it
            set ds [lmap deck [::tuvk::core::decks $o $view $c $bench] {
                if {[dict get $deck runs] >= $runbase} { ::tuvk::fail "yield: [dict get $deck runs] runs in one deck would reuse seeds (at most [expr {$runbase - 1}])" }
                ::tuvk::deck::write $deck
                dict replace $deck timeout [expr {[dict get $deck timeout] * [dict get $deck runs]}]
            }]
            dict set units [list $view $bench] $ds
            lappend decks {*}$ds
        }
    }
    # longest first: the looped benches with transients before the operating points
    set decks [::tuvk::run::longest_first $decks]
    set t0 [clock milliseconds]
    set total [expr {[dict get $o runs] * [dict size $units]}]
    variable timer [after 3000 [list ::tuvk::yield::progress $decks $total $t0]]
    set ran [::tuvk::run::decks $decks [dict get $o jobs]]
    after cancel $timer
    # the final count; it schedules itself again, so cancel once more
    ::tuvk::yield::progress $decks $total $t0
    after cancel $timer
    dict merge $failed [dict map {key ds} $units {
        ::tuvk::measure::merge $ds [lmap deck $ds { ::tuvk::measure::deck $deck [dict get $ran [dict get $deck dir]] }]
    }]
}

# One yield.tsv row of a Monte Carlo row in one view; its runs go to yield/<view>/<row>.dat.
proc ::tuvk::yield::mc_row {o r view outcome} {
    set base [::tuvk::yield::base_row $r $view]
    set b [dict get $o benches [dict get $r bench]]
    dict set base source "Monte Carlo at [dict get $o corner name]"
    if {![dict get $outcome ok]} { return [dict replace $base note "ERROR: [dict get $outcome reason]"] }
    lassign [::tuvk::yield::per_run [dict get $r measure] [dict get $b permeasures] "[dict get $o specfile] line [dict get $r line]"] m abs
    set raw [lmap x [dict get $outcome values $m] { ::tuvk::units::from_si $x [dict get $r unit] }]
    set values [lmap x $raw { expr {$abs ? abs($x) : $x} }]
    ::tuvk::yield::write_runs $o $r $view [dict get $outcome seeds] $values $raw
    set seeds [join [dict get $outcome seeds] ,]
    set note [expr {[dict exists $b looped] ? "run r of chunk seed s drawn with seed ${::tuvk::yield::runbase}*s+r" :
        "the bench's own Monte Carlo loop: one draw per reset from the chunk seed"}]
    dict merge $base [::tuvk::yield::row_stats $r $values] [dict create seeds $seeds note $note]
}

# Per-run values of a row, build/<name>/yield/<view>/<row>.dat: chunk seed, run in chunk, judged value,
# measure (row unit; they differ where the row judges a magnitude), so a failing run can be repeated.
proc ::tuvk::yield::write_runs {o r view seeds values raw} {
    set dat [file join [dict get $o d build] yield $view [dict get $r id].dat]
    file mkdir [file dirname $dat]
    set f [open $dat w]
    puts $f "# chunk_seed run value([dict get $r unit]) measure([dict get $r unit])"
    set i 0
    foreach s $seeds share [::tuvk::deck::shares [dict get $o runs]] {
        for {set k 0} {$k < $share} {incr k} {
            puts $f [format "%d %d %.6g %.6g" $s $k [lindex $values $i] [lindex $raw $i]]
            incr i
        }
    }
    close $f
}

# A row taken from the main run at the typical corner (no Monte Carlo): its verdict there in this view
# (a step row's single verdict), n = 1.
proc ::tuvk::yield::typical_row {o r view verdicts} {
    set base [::tuvk::yield::base_row $r $view]
    set typ [dict get $o d yield_typical]
    if {$verdicts eq "none"} { return [dict replace $base source "main run at $typ" note "not judged here: no main run (verdicts.tsv) in this build"] }
    foreach v $verdicts {
        if {[dict get $v row] eq [dict get $r id] && (([dict get $v view] eq $view && [dict get $v corner] eq $typ) || [dict get $v corner] eq "-")} {
            set src [expr {[dict get $v corner] eq "-" ? "main run (step [dict get $r bench])" : "main run at $typ, no Monte Carlo"}]
            if {[dict get $v verdict] eq "ERROR"} { return [dict replace $base source $src note "ERROR: [dict get $v note]"] }
            return [dict replace $base source $src n 1 pass [expr {[dict get $v verdict] eq "PASS"}] \
                pass_pct [expr {[dict get $v verdict] eq "PASS" ? "100.0" : "0.0"}] mean [dict get $v value] \
                note "one value: [dict get $v verdict] at [dict get $v corner]"]
        }
    }
    dict replace $base source "main run at $typ" note "ERROR: no verdict for this row at $typ in verdicts.tsv"
}

# The fields every yield.tsv row has, empty ones as '-'.
proc ::tuvk::yield::base_row {r view} {
    variable columns
    set row [dict create]
    foreach c $columns { dict set row $c - }
    dict replace $row row [dict get $r id] view $view quantity [dict get $r quantity] unit [dict get $r unit] limit [::tuvk::spec::limit_text $r]
}

# The main run's verdicts (under build root main, "" for the design's own), or "none" when it has not
# run (make test runs the yield alone: those rows are then listed as not judged, not as errors; the
# datasheet needs the main run anyway).
proc ::tuvk::yield::main_verdicts {d main} {
    set dir [expr {$main eq "" ? [dict get $d build] : [file join [file normalize $main] [dict get $d name]]}]
    set file [file join $dir verdicts.tsv]
    if {![file isfile $file]} { return none }
    ::tuvk::table::read $file $::tuvk::verdict::columns
}

# Print yield.tsv's rows as an aligned table.
proc ::tuvk::yield::print {rows} {
    set shown {row view n pass_pct ci95_lo ci95_hi mean sigma cpk unit limit source}
    set lines [concat [list $shown] [lmap r $rows { lmap c $shown {dict get $r $c} }]]
    foreach i [lsearch -all $shown *] {
        lappend width [tcl::mathfunc::max {*}[lmap l $lines {string length [lindex $l $i]}]]
    }
    foreach l $lines { puts [string trimright [join [lmap x $l w $width {format %-*s $w $x}] "  "]] }
    foreach r $rows {
        if {[string match ERROR* [dict get $r note]]} { puts "[dict get $r row] [dict get $r view]: [dict get $r note]" }
    }
}

# tuvk yield: per-row pass fraction (95 % Wilson interval), mean, sigma, Cpk; writes build/<name>/yield.tsv.
proc ::tuvk::cmd::yield {args} {
    set o [::tuvk::yield::options $args]
    set build [dict get $o d build]
    file delete [file join $build yield.tsv]
    file delete -force [file join $build yield]
    set o [::tuvk::yield::setup $o]
    ::tuvk::run::require_tools
    set t0 [clock milliseconds]
    set outcomes [::tuvk::yield::simulate $o]
    set verdicts [::tuvk::yield::main_verdicts [dict get $o d] [dict get $o main]]
    set rows {}
    foreach view [dict get $o views] {
        foreach r [dict get $o rows] {
            lappend rows [expr {[dict get $r id] in [dict get $o d yield_rows]
                ? [::tuvk::yield::mc_row $o $r $view [dict get $outcomes [list $view [dict get $r bench]]]]
                : [::tuvk::yield::typical_row $o $r $view $verdicts]}]
        }
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::tuvk::yield::print $rows
    ::tuvk::table::write [file join $build yield.tsv] $::tuvk::yield::columns $rows
    ::tuvk::table::write [file join $build yield run.tsv] $::tuvk::yield::run_columns \
        [list [dict create runs [dict get $o runs] seed [dict get $o seed] jobs [dict get $o jobs] corner [dict get $o corner name] \
                   views [join [dict get $o views] ,] seconds [format %.0f $secs]]]
    set errors [llength [lsearch -all [lmap r $rows {dict get $r note}] ERROR*]]
    puts [format "yield: %d runs x %d benches x %d views at %s, seed %d, %d jobs, %.1f s; %d ERROR (%s)" [dict get $o runs] \
        [dict size [dict get $o benches]] [llength [dict get $o views]] [dict get $o corner name] [dict get $o seed] [dict get $o jobs] $secs $errors [file join $build yield.tsv]]
    expr {$errors > 0}
}
