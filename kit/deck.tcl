# Benches and decks: a hand-written bench becomes one deck per view x corner (x chunk) under build/.
namespace eval ::tuvk::deck {}

# Path of a bench file of a design: the first of its bench folders (design.tcl key benches, relative to
# the design folder, default benches) that holds <bench>.spice; the first folder's path when none does.
# A channel of a kind shares the kind's benches (e.g. ../../benches/csa_channel) through its pin map.
proc ::tuvk::deck::bench_file {d bench} {
    set dirs [expr {[dict exists $d benches] ? [dict get $d benches] : {benches}}]
    foreach dir $dirs {
        set file [file normalize [file join [dict get $d dir] $dir $bench.spice]]
        if {[file isfile $file]} { return $file }
    }
    file normalize [file join [dict get $d dir] [lindex $dirs 0] $bench.spice]
}

# Parse a bench into title, circuit lines, control body and @ declarations; a bad bench is one line.
proc ::tuvk::deck::parse {file} {
    set f [open $file]
    fconfigure $f -encoding utf-8
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set b [dict create file $file title [lindex $lines 0] pre {} body {} post {} \
               measures {} permeasures {} timeout "" runs ""]
    set part pre
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            if {$part ne "pre"} { ::tuvk::fail "$file line $n: a second .control block" }
            set part body
            continue
        }
        if {$word eq ".endc"} {
            if {$part ne "body"} { ::tuvk::fail "$file line $n: .endc without .control" }
            set part post
            continue
        }
        if {$word in {.lib .include .inc .temp}} { ::tuvk::fail "$file line $n: $word is written by the kit per corner, remove it from the bench" }
        if {$word eq "quit" || $word eq "exit"} { ::tuvk::fail "$file line $n: $word ends the deck before the kit writes its measures" }
        if {[regexp {^\*\s*@(\w+)\s*(.*)$} $line -> key value]} {
            ::tuvk::deck::declare b $key $value "$file line $n"
        }
        dict lappend b $part $line
    }
    if {$part ne "post"} { ::tuvk::fail "$file: needs one .control ... .endc block" }
    if {[dict get $b measures] eq "" && [dict get $b permeasures] eq ""} { ::tuvk::fail "$file: declares no '* @measures' or '* @permeasures'" }
    return $b
}

# Record one '* @key value' declaration of a bench.
proc ::tuvk::deck::declare {bvar key value where} {
    upvar 1 $bvar b
    switch $key {
        measures - permeasures { dict set b $key [concat [dict get $b $key] $value] }
        timeout - runs {
            if {![string is integer -strict $value] || $value < 1} { ::tuvk::fail "$where: @$key needs a positive integer" }
            dict set b $key $value
        }
        default { ::tuvk::fail "$where: unknown declaration @$key (measures, permeasures, timeout, runs)" }
    }
}

# A design's bench, parsed, its '@dut' instance written for the design through its pin map.
proc ::tuvk::deck::load {d file} {
    set b [::tuvk::deck::parse $file]
    dict set b pre [::tuvk::pinmap::expand $d [::tuvk::pinmap::load $d] $b]
    return $b
}

# A bench with per-run measures is a Monte Carlo bench.
proc ::tuvk::deck::is_mc {b} {
    expr {[dict get $b permeasures] ne ""}
}

# Names a bench can answer: its measures, and n/mean/sigma/rms/min/max of each per-run measure.
proc ::tuvk::deck::answers {b} {
    set names [dict get $b measures]
    foreach p [dict get $b permeasures] {
        foreach s {n mean sigma rms min max} { lappend names ${p}_$s }
    }
    return $names
}

# Split N runs into chunks of at most 10 (one deck each): the chunks, and so the seeds, do not
# depend on the machine's core count, so a run repeats exactly on any machine.
proc ::tuvk::deck::shares {runs} {
    set k [expr {max(1, ($runs + 9) / 10)}]
    lmap i [lsearch -all [lrepeat $k x] x] { expr {$runs / $k + ($i < $runs % $k)} }
}

# Folder of one deck: build/<name>/<view>/<corner>/<bench>[/chunk<k>].
proc ::tuvk::deck::dir {d view corner bench chunk} {
    set dir [file join [dict get $d build] $view $corner $bench]
    expr {$chunk eq "" ? $dir : [file join $dir chunk$chunk]}
}

# Write one deck and the PDK's .spiceinit into its own folder; route 1 removes the last run's results
# (for a Monte Carlo bench every chunk of the last run, so a smaller run leaves no stale chunk), a
# later route of the same run keeps them (kit/run.tcl renamed them).
proc ::tuvk::deck::write {deck} {
    set dir [dict get $deck dir]
    set first [expr {[::tuvk::deck::route $deck] == 1}]
    if {$first && [dict exists $deck chunk] && [dict get $deck chunk] eq "0"} {
        file delete -force {*}[glob -nocomplain -type d -directory [file dirname $dir] chunk*]
    }
    file mkdir $dir
    if {$first} {
        file delete {*}[glob -nocomplain -directory $dir measures*.txt opcheck*.txt ngspice*.log deck.route*.spice]
    }
    set f [open [file join $dir [::tuvk::deck::file_of $deck]] w]
    fconfigure $f -encoding utf-8
    puts $f [::tuvk::deck::text $deck]
    close $f
    file copy -force [file join [::tuvk::pdk::ngspice_dir] .spiceinit] [file join $dir .spiceinit]
}

# The deck text: title, corner and view lines, the bench circuit, the generated control block.
proc ::tuvk::deck::text {deck} {
    set b [dict get $deck bench]
    set c [dict get $deck corner]
    set lines [list [dict get $b title] \
        "* generated by tuvk from [dict get $b file]: edit the bench, not this deck" \
        "* corner [dict get $c name] view [dict get $deck view] seed [dict get $deck seed] runs [dict get $deck runs]"]
    lappend lines {*}[::tuvk::corners::lib_lines $c]
    foreach n [dict get $deck netlist] { lappend lines ".include $n" }
    lappend lines ".param vdd=[dict get $c vdd]" ".temp [dict get $c temp]"
    # what the pin map's roles need (reference voltage, bias current), for benches written by role
    set pm [::tuvk::pinmap::load [dict get $deck design]]
    if {$pm ne ""} { lappend lines {*}[lindex [::tuvk::pinmap::params $pm] 0] }
    set route [::tuvk::deck::route $deck]
    # design.tcl's nodeset (bench node -> volts): where the operating point search starts, no more;
    # the other routes start elsewhere (kit/opcheck.tcl)
    if {$route == 1 && [dict exists $deck nodeset] && [dict size [dict get $deck nodeset]]} {
        lappend lines ".nodeset [join [lmap {n v} [dict get $deck nodeset] {string cat "v($n)=$v"}] { }]"
    }
    lappend lines {*}[::tuvk::opcheck::route_lines $route netlist]
    lappend lines {*}[dict get $b pre] [::tuvk::deck::control $deck] {*}[dict get $b post]
    join $lines \n
}

# Does the deck take figures from the design's operating points (every bench does; a kit deck that
# only values devices says opcheck 0)?
proc ::tuvk::deck::checked {deck} {
    expr {![dict exists $deck opcheck] || [dict get $deck opcheck]}
}

# The operating-point route of a deck: 1 unless the runner is solving it again (kit/opcheck.tcl).
proc ::tuvk::deck::route {deck} {
    expr {[dict exists $deck route] ? [dict get $deck route] : 1}
}

# The deck file of a route: deck.spice, then deck.route<n>.spice beside it.
proc ::tuvk::deck::file_of {deck} {
    set route [::tuvk::deck::route $deck]
    expr {$route == 1 ? "deck.spice" : "deck.route$route.spice"}
}

# The control block: kit/templates/control.tpl filled for this deck.
proc ::tuvk::deck::control {deck} {
    set f [open [file join $::tuvk::kitdir templates control.tpl]]
    set tpl [string trimright [read $f] \n]
    close $f
    set b [dict get $deck bench]
    set c [dict get $deck corner]
    set echoes [lmap m [dict get $b measures] { format {echo "%s $&%s" >> measures.txt} $m $m }]
    set d [dict get $deck design]
    set pm [::tuvk::pinmap::load $d]
    set body [::tuvk::headroom::expand $deck [dict get $b body]]
    if {[::tuvk::deck::checked $deck]} { set body [::tuvk::opcheck::instrument $d $b $body [::tuvk::deck::route $deck]] }
    if {$pm ne ""} { set body [concat [lindex [::tuvk::pinmap::params $pm] 1] $body] }
    string map [list @CORNER@ [dict get $c name] @VIEW@ [dict get $deck view] \
        @VDD@ [dict get $c vdd] @TEMP@ [dict get $c temp] @SEED@ [dict get $deck seed] \
        @RUNS@ [dict get $deck runs] @BENCH@ [file tail [dict get $b file]] \
        @BODY@ [join $body \n] @ECHOES@ [join $echoes \n]] $tpl
}
