# Measures: what a deck's measures.txt says, checked, merged over Monte Carlo chunks, with statistics.
package require math::statistics
namespace eval ::tuvk::measure {}

# Read measures.txt as dict name -> list of values (a name echoed on several lines collects them all).
proc ::tuvk::measure::read {file} {
    set values [dict create]
    set f [open $file]
    foreach line [split [::read $f] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} continue
        dict lappend values [lindex $words 0] {*}[lrange $words 1 end]
        if {[llength $words] == 1} { dict lappend values [lindex $words 0] "" }
    }
    close $f
    return $values
}

# Outcome of one deck from the runner's result {rc seconds route}: dict ok, reason, values, and op
# (operating points checked, runs re-solved by a later route, the route that gave the values);
# every failure names the deck folder.
proc ::tuvk::measure::deck {deck result} {
    lassign $result rc - route
    if {$route ne ""} { dict set deck route $route }
    set dir [dict get $deck dir]
    set why [::tuvk::measure::problem $deck $rc]
    if {$why ne ""} {
        return [dict create ok 0 reason "$why in $dir (see ngspice.log)" values {}]
    }
    if {![::tuvk::deck::checked $deck]} {
        return [dict create ok 1 reason "" values [::tuvk::measure::read [file join $dir measures.txt]] op {}]
    }
    set judged [::tuvk::opcheck::judge [dict get $deck design] $dir]
    if {[dict exists $judged problem]} {
        return [dict create ok 0 reason "[dict get $judged problem] in $dir (see ngspice.log)" values {}]
    }
    set route [::tuvk::deck::route $deck]
    if {[llength [dict get $judged bad]]} {
        return [dict create ok 0 reason [::tuvk::opcheck::reason $deck $judged "routes 1-$route"] values {}]
    }
    set resolved 0
    if {$route > 1} {
        set first [::tuvk::opcheck::judge [dict get $deck design] $dir opcheck.route1.txt]
        if {![dict exists $first problem]} { set resolved [llength [::tuvk::opcheck::bad_runs $first]] }
    }
    dict create ok 1 reason "" values [::tuvk::measure::read [file join $dir measures.txt]] \
        op [dict create checked [dict get $judged checked] resolved $resolved route $route]
}

# What is wrong with a finished deck ("" if nothing): time-out, crash, aborted analysis, missing values.
proc ::tuvk::measure::problem {deck rc} {
    set dir [dict get $deck dir]
    if {$rc in {124 137}} { return "timed out after [dict get $deck timeout] s" }
    if {$rc != 0} { return "ngspice exited with status $rc" }
    set abort [::tuvk::measure::aborted $dir [::tuvk::deck::file_of $deck]]
    if {$abort ne ""} { return "simulation did not converge or failed ('$abort')" }
    set file [file join $dir measures.txt]
    if {![file isfile $file]} { return "no measures.txt written" }
    set v [::tuvk::measure::read $file]
    set why [::tuvk::measure::missing $v [dict get $deck bench] [dict get $deck runs]]
    if {$why eq "" && ![dict exists $v tuvk_done]} { set why "deck stopped before its end" }
    if {$why eq ""} { set why [::tuvk::headroom::problem $dir] }
    return $why
}

# The first declared measure that is absent, empty or not numeric ("" if all are good).
proc ::tuvk::measure::missing {v b runs} {
    foreach m [dict get $b measures] {
        if {![dict exists $v $m] || [llength [dict get $v $m]] != 1 || ![string is double -strict [dict get $v $m]]} {
            return "measure '$m' missing or not one number"
        }
    }
    foreach m [dict get $b permeasures] {
        set got [expr {[dict exists $v $m] ? [dict get $v $m] : {}}]
        if {[llength $got] != $runs || [lsearch -not -all [lmap x $got {string is double -strict $x}] 1] ne ""} {
            return "per-run measure '$m' has [llength $got] numbers, expected $runs"
        }
    }
    return ""
}

# The console line where ngspice gave up on an analysis ("" if none): its measures would read 0, not empty.
# One abort is no failure: ngspice 45 at times ends a transient that has reached its stop time with
# one more step of ~1e-23 s and calls that "timestep too small" (seen on extracted netlists: every
# point up to the stop time is there). An abort whose time equals the stop time of a tran line of
# the deck is that; any other abort, or one without its time, is a failure.
proc ::tuvk::measure::aborted {dir {deckfile deck.spice}} {
    set f [open [file join $dir ngspice.log]]
    set log [::read $f]
    close $f
    if {[regexp -line -nocase {^.*fatal error.*$} $log line]} { return [string trim $line] }
    set n [llength [regexp -all -inline -nocase {simulation\(s\) aborted} $log]]
    if {!$n} { return "" }
    set stops [::tuvk::measure::tran_stops [file join $dir $deckfile]]
    set ends 0
    set line ""
    foreach {l t} [regexp -all -inline -line {^.*Timestep too small; time = ([-+0-9.eE]+).*$} $log] {
        if {[lsearch -exact [lmap s $stops {expr {abs($t - $s) <= 1e-9 * $s}}] 1] >= 0} {
            incr ends
        } elseif {$line eq ""} {
            set line $l
        }
    }
    if {$ends >= $n} { return "" }
    if {$line eq ""} { regexp -line -nocase {^.*simulation\(s\) aborted.*$} $log line }
    return [string trim $line]
}

# Stop times (s) of the deck's transient analyses (tran / .tran lines).
proc ::tuvk::measure::tran_stops {deck} {
    if {![file isfile $deck]} { return {} }
    set f [open $deck]
    set text [::read $f]
    close $f
    set out {}
    foreach {- stop} [regexp -all -inline -line -nocase {^\s*\.?tran\s+\S+\s+(\S+)} $text] {
        if {![catch {::tuvk::spice::num $stop} v]} { lappend out $v }
    }
    return $out
}

# Merge the chunks of one bench run: any failing chunk fails it; per-run lists are joined, stats added.
proc ::tuvk::measure::merge {decks outcomes} {
    set values [dict create]
    set op {}
    foreach deck $decks o $outcomes {
        if {![dict get $o ok]} { return $o }
        set v [dict get $o values]
        foreach m [dict get $deck bench measures] {
            if {![dict exists $values $m]} { dict set values $m [dict get $v $m] }
        }
        foreach m [dict get $deck bench permeasures] { dict lappend values $m {*}[dict get $v $m] }
        lappend seeds [dict get $deck seed]
        set op [::tuvk::measure::op_sum $op [dict get $o op]]
    }
    foreach m [dict get [lindex $decks 0] bench permeasures] {
        set values [dict merge $values [::tuvk::measure::stats $m [dict get $values $m]]]
    }
    dict create ok 1 reason "" values $values seeds $seeds op $op
}

# Operating-point counts of several decks together: checked and re-solved summed, the highest route.
proc ::tuvk::measure::op_sum {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    dict create checked [expr {[dict get $a checked] + [dict get $b checked]}] \
        resolved [expr {[dict get $a resolved] + [dict get $b resolved]}] \
        route [expr {max([dict get $a route], [dict get $b route])}]
}

# n, mean, sigma (sample), rms about zero, min and max of per-run values, by math::statistics.
# rms = sqrt(mean^2 + sigma_pop^2) lets a row judge a systematic shift and the spread together.
proc ::tuvk::measure::stats {name list} {
    set n [llength $list]
    set mean [::math::statistics::mean $list]
    set sq [::math::statistics::mean [lmap x $list {expr {$x * $x}}]]
    dict create ${name}_n $n ${name}_mean $mean \
        ${name}_sigma [expr {$n > 1 ? [::math::statistics::stdev $list] : ""}] \
        ${name}_rms [expr {sqrt($sq)}] \
        ${name}_min [::math::statistics::min $list] ${name}_max [::math::statistics::max $list]
}

# A producer step's single value (e.g. layout): build/<name>/<step>/measures.txt, or an error outcome.
proc ::tuvk::measure::producer {d step measure} {
    set file [file join [dict get $d build] $step measures.txt]
    if {![file isfile $file]} { return [dict create ok 0 reason "no $file (run: tuvk $step)" values {}] }
    set v [::tuvk::measure::read $file]
    if {![dict exists $v $measure] || [llength [dict get $v $measure]] != 1 || ![string is double -strict [dict get $v $measure]]} {
        return [dict create ok 0 reason "measure '$measure' missing or not one number in $file" values {}]
    }
    dict create ok 1 reason "" values $v
}
