#!/usr/bin/env tclsh
# Hand analysis of the CS-TIA (seed 000_17a8edf1d3613ea9, sec. 3, 4.1, app. A, eq. 5.3).
# Standalone: tclsh kit/hand.tcl gm 0.013 RD 2000 Rf 11e3 Cf 50e-15 Cin 6.2e-12 CL 0.2e-12 gamma 0.67 T 300 Q 9e-15
# Kit command: tclsh kit/tuvk.tcl hand -design designs/<name> ?-corners a,b? (bench benches/hand.spice).
package require Tcl 8.6
namespace eval ::tuvk::hand {
    # Inputs of the model, SI: S, ohm, ohm, F, F, F, 1, K, C.
    variable inputs {gm RD Rf Cf Cin CL gamma T Q}
    # Printed results in this order; wn_approx (3.20) follows on its own line.
    variable results {wn zeta tau gain slope noise noise_m1 jitter wn_approx}
    # Figures the design report sets beside an ngspice measure sim_<figure>, with their SI unit.
    variable compared {wn rad/s zeta 1 gain V/C slope V/s noise V jitter s}
    # A hand figure further than this (relative) from ngspice needs a written reason.
    variable tolerance 0.30
    variable kB 1.380649e-23
}
namespace eval ::tuvk::cmd {}

# Bad input is one line with the kit's input error code (exit 2 standalone and in the dispatcher).
proc ::tuvk::hand::bad {msg} {
    return -code error -errorcode {TUVK INPUT} $msg
}

# Parse "name value" pairs in any order into a dict: each input once, a plain positive decimal (no hex, Inf, NaN).
proc ::tuvk::hand::parse {arglist} {
    variable inputs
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

# The model's figures from its inputs (dict of SI values), keyed as in $results.
proc ::tuvk::hand::figures {p} {
    # doubles throughout: an input written 2000 must not turn R* into an integer division
    dict for {name value} $p { set $name [expr {double($value)}] }
    set k $::tuvk::hand::kB
    set Rs [expr {$Rf * $RD / ($Rf + $RD)}]
    set G0 [expr {$gm * $Rs - $Rs / $Rf}]
    set xi [expr {$CL * $Cin + $CL * $Cf + $Cin * $Cf}]
    # 3.19 (exact) and 3.20 (1 + G0 ~ gm R*, independent of RD)
    set wn [expr {sqrt((1 + $G0) / ($Rs * $Rf * $xi))}]
    set wn_approx [expr {sqrt($gm / ($Rf * $xi))}]
    # 3.21
    set zeta [expr {0.5 * ($Rf * ($Cin + $Cf * (1 + $G0)) + $Rs * $CL) / sqrt((1 + $G0) * $Rs * $Rf * $xi)}]
    set tau [expr {1 / $wn}]
    # 4.28 (peak per charge, V/C) and 4.21 (slope at t = tc, V/s)
    set gain [expr {$Rf / (exp(1) * $tau)}]
    set slope [expr {$Q * $gm / $xi}]
    # A.10: the closed form with the zero of the noise transfer neglected
    set noise [expr {sqrt($k * $T / (2 * $tau) * ($gamma / $gm + 1 / ($gm * $gm * $RD) + $Rf))}]
    # A.18, A.19, A.20 read as voltages: only k_B T gamma/2 (k_B T/2R_D, k_B T/2) under the root,
    # the rest outside, as eq. 4.32-4.34 write them and as A.15-A.17 give with tau from 3.20; the
    # printed A.18-A.20 put everything under the root (not volts), and A.20's R_f exponent must be
    # +1/4 (it is A.10's R_f term with tau = sqrt(R_f xi/g_m)).
    set cc [expr {($Cf + $Cin) / pow($xi, 0.75)}]
    set noise_m1 [expr {sqrt($k * $T * $gamma / 2) * $cc * pow($gm * $Rf, 0.25)}]
    set noise_rd [expr {sqrt($k * $T / (2 * $RD)) * $cc * pow($Rf / $gm, 0.25)}]
    set noise_rf [expr {sqrt($k * $T / 2) * pow($gm * $Rf / $xi, 0.25)}]
    # 5.3 with the total that App. A calls correct: A.10 underestimates M1 and R_D, so the jitter
    # divides sqrt(A.18^2 + A.19^2 + A.20^2), not the A.10 noise, by the 4.21 slope.
    set jitter [expr {sqrt($noise_m1**2 + $noise_rd**2 + $noise_rf**2) / $slope}]
    set out [dict create]
    foreach name $::tuvk::hand::results { dict set out $name [set $name] }
    return $out
}

# Standalone entry: print one "name value" line per result; bad input is one line on stderr, exit 2.
proc ::tuvk::hand::script {arglist} {
    try {
        set f [::tuvk::hand::figures [::tuvk::hand::parse $arglist]]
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
    set core [dict create d $d benches [dict create hand [::tuvk::deck::parse $file]] \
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

# Hand figures from the bench's hand_* measures and the corner temperature, or dict problem <why>.
proc ::tuvk::hand::from_bench {c outcome} {
    set p [dict create T [expr {[dict get $c temp] + 273.15}]]
    foreach name $::tuvk::hand::inputs {
        if {$name eq "T"} continue
        set x [::tuvk::hand::value $outcome hand_$name]
        if {$x eq "" || $x <= 0} { return [dict create problem "input hand_$name missing or not positive"] }
        dict set p $name $x
    }
    ::tuvk::hand::figures $p
}

# Table rows of one corner: figure, hand, ngspice, ratio and why (note, missing note, or ERROR).
proc ::tuvk::hand::compare {c outcome notes} {
    set hand [::tuvk::hand::from_bench $c $outcome]
    lmap {fig unit} $::tuvk::hand::compared {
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

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::tuvk::hand::script $::argv
}
