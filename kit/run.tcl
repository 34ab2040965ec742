# Parallel runner: ngspice decks in their own folders, at most N at once, each under a time-out.
namespace eval ::tuvk::run {
    variable S
    variable wake 0
}

# Refuse to start when a tool the runner calls is missing, naming the tool.
proc ::tuvk::run::require_tools {} {
    foreach tool {ngspice timeout env} {
        if {[auto_execok $tool] eq ""} { ::tuvk::fail "$tool not found on PATH (needed to run ngspice decks)" }
    }
}

# Number of cores, the default for parallel jobs.
proc ::tuvk::run::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# Run ngspice decks (the kit's deck dicts, written) at most maxjobs at once. A deck that recorded an
# operating point outside the design's op_sane is run again in its folder by the next route
# (kit/opcheck.tcl). Returns dict dir -> {rc seconds route} (seconds summed over its routes).
proc ::tuvk::run::decks {decks maxjobs} {
    ::tuvk::run::all [lmap deck $decks { ::tuvk::run::deck_job $deck }] $maxjobs
}

# Decks in the order to start them, longest first so that no long deck starts last on a small
# machine: a bench's time-out (a yield chunk's: times its runs) is what it declares it may need, and
# among equals an extracted view (more nodes) goes before the schematic (lsort is stable).
proc ::tuvk::run::longest_first {decks} {
    lsort -command {apply {{a b} {
        set ka [list [dict get $a timeout] [expr {[dict get $a view] ne "schematic"}]]
        set kb [list [dict get $b timeout] [expr {[dict get $b view] ne "schematic"}]]
        foreach x $ka y $kb { if {$x != $y} { return [expr {$x > $y ? -1 : 1}] } }
        return 0
    }}} $decks
}

# The runner's job for one deck at its route; what to do once it ends: ::tuvk::run::next_route.
proc ::tuvk::run::deck_job {deck} {
    dict create dir [dict get $deck dir] timeout [dict get $deck timeout] route [::tuvk::deck::route $deck] \
        cmd [list ngspice -b [::tuvk::deck::file_of $deck]] then [list ::tuvk::run::next_route $deck]
}

# After a deck ran cleanly with an unphysical operating point: its files kept with the route in their
# names, the next route's deck written, its job returned ("" when the deck is done).
proc ::tuvk::run::next_route {deck rc} {
    set route [::tuvk::deck::route $deck]
    if {$rc != 0 || $route >= [::tuvk::opcheck::last_route] || ![::tuvk::deck::checked $deck]} { return "" }
    set dir [dict get $deck dir]
    set judged [::tuvk::opcheck::judge [dict get $deck design] $dir]
    if {[dict exists $judged problem] || ![llength [dict get $judged bad]]} { return "" }
    foreach {f g} [list measures.txt measures.route$route.txt opcheck.txt opcheck.route$route.txt ngspice.log ngspice.route$route.log] {
        if {[file exists [file join $dir $f]]} { file rename -force [file join $dir $f] [file join $dir $g] }
    }
    dict set deck route [incr route]
    ::tuvk::deck::write $deck
    ::tuvk::run::deck_job $deck
}

# Run jobs (dicts with dir and timeout, optionally cmd and log for a child other than ngspice, and
# then: a command prefix called with the exit status that returns a job to run next in the same
# folder, or ""), at most $maxjobs at once; returns dict dir -> {rc seconds route}. noun names the
# jobs in the progress lines.
proc ::tuvk::run::all {jobs maxjobs {noun decks}} {
    variable S
    variable wake
    set dirs [lmap j $jobs {dict get $j dir}]
    if {[llength [lsort -unique $dirs]] != [llength $dirs]} { error "tuvk runner: two jobs share a deck folder" }
    array unset S
    array set S [list queue $jobs running 0 done 0 total [llength $jobs] results {} \
                     t0 [clock milliseconds] shown 0 max [expr {max(1, $maxjobs)}] noun $noun]
    ::tuvk::run::fill
    while {$S(done) < $S(total)} { vwait ::tuvk::run::wake }
    return $S(results)
}

# Start queued jobs while fewer than the maximum are running.
proc ::tuvk::run::fill {} {
    variable S
    while {$S(running) < $S(max) && [llength $S(queue)]} {
        set S(queue) [lassign $S(queue) job]
        incr S(running)
        ::tuvk::run::start $job
    }
}

# Start the job's child (default: ngspice on the folder's deck) in its folder with the kit's
# environment, its console going to the job's log (default ngspice.log).
proc ::tuvk::run::start {job} {
    set job [dict merge {cmd {ngspice -b deck.spice} log ngspice.log} $job]
    set dir [dict get $job dir]
    set cmd [list | env -C $dir {*}[::tuvk::pdk::child_env] \
                 timeout -k 5 [dict get $job timeout] {*}[dict get $job cmd] < /dev/null 2>@1]
    set log [open [file join $dir [dict get $job log]] w]
    set ch [open $cmd r]
    fconfigure $ch -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $ch readable [list ::tuvk::run::pump $ch $log $job [clock milliseconds]]
}

# Copy console output to the log; at end of file collect the exit status and start the next job.
proc ::tuvk::run::pump {ch log job t0} {
    variable S
    variable wake
    set dir [dict get $job dir]
    puts -nonewline $log [read $ch]
    if {![eof $ch]} return
    close $log
    fconfigure $ch -blocking 1
    set rc 0
    try {
        close $ch
    } trap {CHILDSTATUS} {- opts} {
        set rc [lindex [dict get $opts -errorcode] 2]
    } trap {CHILDKILLED} {} {
        set rc 137
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0 + ([dict exists $S(results) $dir] ? [lindex [dict get $S(results) $dir] 1] : 0)}]
    dict set S(results) $dir [list $rc $secs [expr {[dict exists $job route] ? [dict get $job route] : 1}]]
    incr S(running) -1
    set next [expr {[dict exists $job then] ? [{*}[dict get $job then] $rc] : ""}]
    if {$next ne ""} {
        # the same folder again, first in the queue (its job is not done yet)
        set S(queue) [linsert $S(queue) 0 $next]
        ::tuvk::run::fill
        return
    }
    incr S(done)
    ::tuvk::run::progress
    ::tuvk::run::fill
    set wake 1
}

# Show done/total once a run has taken more than a few seconds, at most every two seconds (and at the end).
proc ::tuvk::run::progress {} {
    variable S
    set now [clock milliseconds]
    if {$now - $S(t0) < 3000 || ($now - $S(shown) < 2000 && $S(done) < $S(total))} return
    set S(shown) $now
    puts stderr [format "tuvk: %d/%d %s done (%.0f s)" $S(done) $S(total) $S(noun) [expr {($now - $S(t0)) / 1000.0}]]
}
