# Hand analysis beside ngspice, for any topology: a design names its topology's hand model in
# design.tcl (hand_model, e.g. topologies/cstia/hand.tcl); the model defines, in ::tuvk::hand::model,
# the variables inputs, results, compared and sweeps and the proc figures (kit/README.md: hand).
# Kit command: tclsh kit/tuvk.tcl hand -design designs/<name> ?-corners a,b? (bench benches/hand.spice).
package require Tcl 8.6
namespace eval ::tuvk::hand {
    # A hand figure further than this (relative) from ngspice needs a written reason.
    variable tolerance 0.30
    # the model file sourced, so a second design's model is never mixed in
    variable loaded ""
}
namespace eval ::tuvk::cmd {}

# Bad input is one line with the kit's input error code (exit 2 standalone and in the dispatcher).
proc ::tuvk::hand::bad {msg} {
    return -code error -errorcode {TUVK INPUT} $msg
}

# Load a topology's hand model once; a file that does not define the interface is bad input.
proc ::tuvk::hand::use {file} {
    variable loaded
    set file [file normalize $file]
    if {$loaded eq $file} return
    if {$loaded ne ""} { ::tuvk::hand::bad "hand: model $loaded already loaded, not $file (one design per run)" }
    if {![file isfile $file]} { ::tuvk::hand::bad "hand: no hand model $file" }
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} msg]} { ::tuvk::hand::bad "hand: $file is not a hand model Tcl script: [lindex [split $msg \n] 0]" }
    foreach v {inputs results compared sweeps} {
        if {![info exists ::tuvk::hand::model::$v]} { ::tuvk::hand::bad "hand: $file defines no ::tuvk::hand::model::$v" }
    }
    if {[info commands ::tuvk::hand::model::figures] eq ""} { ::tuvk::hand::bad "hand: $file defines no proc ::tuvk::hand::model::figures" }
    set loaded $file
}

# Parse "name value" pairs in any order into a dict: each input once, a plain positive decimal (no hex, Inf, NaN).
proc ::tuvk::hand::parse {arglist} {
    upvar #0 ::tuvk::hand::model::inputs inputs
    if {[llength $arglist] % 2} { ::tuvk::hand::bad "hand: arguments must be name value pairs (names: $inputs)" }
    set p [dict create]
    foreach {name value} $arglist {
        if {$name ni $inputs} { ::tuvk::hand::bad "hand: unknown input '$name' (names: $inputs)" }
        if {[dict exists $p $name]} { ::tuvk::hand::bad "hand: input '$name' given twice" }
        if {![regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} { ::tuvk::hand::bad "hand: $name '$value' is not a positive number (SI units)" }
        dict set p $name $value
    }
    foreach name $inputs {
        if {![dict exists $p $name]} { ::tuvk::hand::bad "hand: input '$name' missing (names: $inputs)" }
    }
    return $p
}

# Standalone entry of a model script: print one "name value" line per result; bad input is one line
# on stderr, exit 2.
proc ::tuvk::hand::script {arglist} {
    try {
        set f [::tuvk::hand::model::figures [::tuvk::hand::parse $arglist]]
    } trap {TUVK INPUT} {msg} {
        puts stderr $msg
        exit 2
    }
    dict for {name value} $f { puts [format "%s %.6g" $name $value] }
    exit 0
}

# Kit command: run benches/hand.spice per corner, print hand figures beside ngspice; exit 1 on ERROR or an unexplained gap.
proc ::tuvk::cmd::hand {args} {
    set o [::tuvk::options hand $args {
        {design.arg     ""   "design folder, e.g. designs/refchan"}
        {corners.arg    ""   "comma list of corner names (default: the corners of set test)"}
        {cornerfile.arg ""   "corner list (default <design>/corners.tsv)"}
        {timeout.arg    300  "seconds per deck unless the bench declares @timeout"}
        {jobs.arg       0    "parallel ngspice jobs (0 = nproc)"}
        {build.arg      build "build root"}
    }]
    if {[dict get $o design] eq ""} { ::tuvk::fail "hand: -design designs/<name> is required" }
    foreach k {timeout jobs} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 0} { ::tuvk::fail "hand: -$k '[dict get $o $k]' is not a whole number" }
    }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    if {![dict exists $d hand_model]} { ::tuvk::fail "[dict get $d file]: missing key 'hand_model' (the topology's hand model script, e.g. ../../topologies/cstia/hand.tcl)" }
    ::tuvk::hand::use [file join [dict get $d dir] [dict get $d hand_model]]
    set cfile [expr {[dict get $o cornerfile] ne "" ? [dict get $o cornerfile] : [file join [dict get $d dir] corners.tsv]}]
    set corners [::tuvk::corners::select [::tuvk::corners::load $cfile] test [dict get $o corners] $cfile]
    set notes [::tuvk::hand::notes [file join [dict get $d dir] hand_notes.tsv]]
    set outcomes [::tuvk::hand::simulate $d $corners $o]
    set rows [concat {*}[lmap c $corners { ::tuvk::hand::compare $c [dict get $outcomes [dict get $c name]] $notes }]]
    set text [::tuvk::hand::report $rows]
    puts $text
    set dir [file join [dict get $d build] hand]
    file mkdir $dir
    set f [open [file join $dir report.txt] w]
    fconfigure $f -encoding utf-8
    puts $f $text
    close $f
    ::tuvk::table::write [file join $dir report.tsv] {corner figure unit hand ngspice ratio why} $rows
    foreach c $corners { ::tuvk::hand::write_sweeps $dir $c [dict get $outcomes [dict get $c name]] }
    expr {[llength [lsearch -all -regexp [lmap r $rows {dict get $r why}] {^(ERROR|\(no explanation written\))}]] > 0}
}

# The engineer's reasons per figure (hand_notes.tsv: figure, explanation); none when the file is absent.
proc ::tuvk::hand::notes {file} {
    if {![file isfile $file]} { return {} }
    set notes [dict create]
    foreach r [::tuvk::table::read $file {figure explanation}] { dict set notes [dict get $r figure] [dict get $r explanation] }
    return $notes
}

# Write and run the hand bench at each corner with the kit's deck writer and runner; dict corner -> outcome.
proc ::tuvk::hand::simulate {d corners o} {
    set file [::tuvk::deck::bench_file $d hand]
    if {![file isfile $file]} { ::tuvk::fail "hand: [dict get $d name] has no bench $file" }
    set why [::tuvk::design::netlist_problem $d schematic]
    if {$why ne ""} { ::tuvk::fail "[dict get $d file]: $why" }
    ::tuvk::run::require_tools
    set jobs [expr {[dict get $o jobs] > 0 ? [dict get $o jobs] : [::tuvk::run::nproc]}]
    set core [dict create d $d benches [dict create hand [::tuvk::deck::load $d $file]] \
                  timeout [dict get $o timeout] seed 1 runs 0 jobs $jobs]
    set decks [lmap c $corners { lindex [::tuvk::core::decks $core schematic $c hand] 0 }]
    foreach deck $decks { ::tuvk::deck::write $deck }
    set ran [::tuvk::run::decks $decks $jobs]
    set out [dict create]
    foreach c $corners deck $decks {
        # the deck as a whole (time-out, crash, abort, end mark) is judged by the kit; single measures
        # are judged per figure below, so one missing figure does not hide the others
        dict set deck bench measures {}
        dict set out [dict get $c name] [::tuvk::measure::deck $deck [dict get $ran [dict get $deck dir]]]
    }
    return $out
}

# A measure's value if the deck gave one number, else "".
proc ::tuvk::hand::value {outcome name} {
    set v [dict get $outcome values]
    if {![dict get $outcome ok] || ![dict exists $v $name] || [llength [dict get $v $name]] != 1} { return "" }
    set x [dict get $v $name]
    expr {[string is double -strict $x] ? $x : ""}
}

# The model's inputs from the bench's hand_* measures and the corner temperature, or dict problem <why>.
proc ::tuvk::hand::inputs {c outcome} {
    set p [dict create T [expr {[dict get $c temp] + 273.15}]]
    foreach name $::tuvk::hand::model::inputs {
        if {$name eq "T"} continue
        set x [::tuvk::hand::value $outcome hand_$name]
        if {$x eq "" || $x <= 0} { return [dict create problem "input hand_$name missing or not positive"] }
        dict set p $name $x
    }
    return $p
}

# Hand figures at a corner, or dict problem <why>.
proc ::tuvk::hand::from_bench {c outcome} {
    set p [::tuvk::hand::inputs $c $outcome]
    expr {[dict exists $p problem] ? $p : [::tuvk::hand::model::figures $p]}
}

# The model's curves at a corner (its sweeps, the other inputs as the bench read them) for the
# datasheet: hand/sweep_<corner>.tsv, columns figure input x y (SI); none when the inputs are missing.
proc ::tuvk::hand::write_sweeps {dir c outcome} {
    set file [file join $dir sweep_[dict get $c name].tsv]
    file delete $file
    set p [::tuvk::hand::inputs $c $outcome]
    if {[dict exists $p problem]} return
    set rows {}
    foreach s $::tuvk::hand::model::sweeps {
        lassign $s fig input from to n
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$from + ($to - $from) * $i / ($n - 1.0)}]
            lappend rows [dict create figure $fig input $input x $x y [dict get [::tuvk::hand::model::figures [dict replace $p $input $x]] $fig]]
        }
    }
    ::tuvk::table::write $file {figure input x y} $rows
}

# Table rows of one corner: figure, hand, ngspice, ratio and why (note, missing note, or ERROR).
proc ::tuvk::hand::compare {c outcome notes} {
    set hand [::tuvk::hand::from_bench $c $outcome]
    lmap {fig unit} $::tuvk::hand::model::compared {
        set h [expr {[dict exists $hand problem] ? "" : [dict get $hand $fig]}]
        set s [::tuvk::hand::value $outcome sim_$fig]
        set ratio ""
        if {$h eq ""} {
            set why "ERROR: [expr {[dict get $outcome ok] ? [dict get $hand problem] : [dict get $outcome reason]}]"
        } elseif {$s eq "" || $s == 0} {
            set why "ERROR: [expr {[dict get $outcome ok] ? "measure sim_$fig missing or zero" : [dict get $outcome reason]}]"
        } else {
            set ratio [expr {$h / $s}]
            set why [expr {abs($ratio - 1) <= $::tuvk::hand::tolerance ? "" :
                           [dict exists $notes $fig] ? [dict get $notes $fig] : "(no explanation written)"}]
        }
        dict create corner [dict get $c name] figure $fig unit $unit hand [::tuvk::hand::num $h] \
            ngspice [::tuvk::hand::num $s] ratio [if {$ratio eq ""} { string cat - } else { format %.3f $ratio }] why $why
    }
}

# Four significant digits, or ERROR for a value that is missing.
proc ::tuvk::hand::num {x} {
    if {$x eq ""} { return ERROR }
    format %.4g $x
}

# The printed report: one line per corner and figure, then the count of gaps without a reason.
proc ::tuvk::hand::report {rows} {
    set fmt "%-6s %-8s %-5s %-11s %-11s %-6s %s"
    set lines [list [format $fmt corner figure unit hand ngspice ratio why]]
    foreach r $rows {
        lappend lines [format $fmt {*}[lmap k {corner figure unit hand ngspice ratio why} {dict get $r $k}]]
    }
    set open [llength [lsearch -all -regexp [lmap r $rows {dict get $r why}] {^(ERROR|\(no explanation written\))}]]
    lappend lines "hand: [llength $rows] comparisons, $open ERROR or unexplained (>[expr {round($::tuvk::hand::tolerance * 100)}] % needs a line in hand_notes.tsv)"
    join $lines \n
}

