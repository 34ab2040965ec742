# Operating-point checks: every operating point a figure is taken from is recorded by the deck and
# judged against the design's statement of a sane DC solution (design.tcl key op_sane). A deck whose
# point is not sane is solved again by another route; if no route gives a sane point, it is an ERROR.
#
# op_sane is a list of triples  quantity {lo hi} reason  where quantity is
#   v(<net>)  the voltage of a net of the design's top subckt: a pin (the bench node wired to it) or
#             an inner net of the top cell (<instance>.<net>, named alike in every view);
#   i(<pin>)  the DC current into a pin, from the one voltage source the bench wires to it.
# Values are SI; a reason says why a physical solution lies inside the window.
namespace eval ::tuvk::opcheck {
    # Analyses whose own operating point the deck records right after them (a tran: its first point).
    variable after {op tran}
    # Other analyses: an `op` run just before them is the same solve (CKTop from the same state).
    variable before {ac noise dc pz tf sens disto sp}
    # Route n (2, 3) of a deck that found an unphysical point: lines added to its netlist and to the
    # start of its control block; neither keeps the design's nodeset (another start). Route 2 settles the circuit by a transient in which the
    # supplies ramp up (ngspice's optran: no Newton start, no gmin or source stepping; 100 ns steps
    # for 20 us, supplies ramped over the first 2 us); route 3 drops the nodeset and goes straight to
    # gmin stepping, then source stepping (noopiter).
    variable routes {
        2 {netlist {} control {{optran 0 0 0 100n 20u 2u}} what "supply-ramp transient (optran)"}
        3 {netlist {{.options noopiter}} control {} what "gmin then source stepping from no nodeset (noopiter)"}
    }
}

# The design's windows as a list of dicts {name expr-kind net lo hi reason}; bad input names design.tcl.
proc ::tuvk::opcheck::windows {d} {
    set file [dict get $d file]
    if {![dict exists $d op_sane] || ![llength [dict get $d op_sane]]} {
        ::tuvk::fail "$file: missing key 'op_sane' (quantity {lo hi} reason triples: what a sane operating point is)"
    }
    set spec [dict get $d op_sane]
    if {[llength $spec] % 3} { ::tuvk::fail "$file: op_sane must be triples 'quantity {lo hi} reason'" }
    set out {}
    foreach {q window reason} $spec {
        if {![regexp {^([vi])\(([^()\s]+)\)$} $q -> kind net]} { ::tuvk::fail "$file: op_sane quantity '$q' is not v(<net>) or i(<pin>)" }
        if {[llength $window] != 2 || ![string is double -strict [lindex $window 0]] || ![string is double -strict [lindex $window 1]]
            || [lindex $window 0] >= [lindex $window 1]} {
            ::tuvk::fail "$file: op_sane window of $q '$window' must be two numbers lo < hi (SI)"
        }
        if {[string trim $reason] eq ""} { ::tuvk::fail "$file: op_sane $q has no reason" }
        if {$kind eq "i" && [lsearch -exact [dict get $d pins] $net] < 0} { ::tuvk::fail "$file: op_sane $q: '$net' is not a pin of [dict get $d top]" }
        lappend out [dict create name $q kind $kind net $net lo [lindex $window 0] hi [lindex $window 1] reason $reason]
    }
    return $out
}

# The bench's instance of the design's top: dict name, nodes (pin -> bench node); bad input if none.
proc ::tuvk::opcheck::instance {d b} {
    set top [string tolower [dict get $d top]]
    foreach line [dict get $b pre] {
        set w [::tuvk::opcheck::card_words $line]
        if {![string match -nocase x* [lindex $w 0]]} continue
        set nodes [lmap x [lrange $w 1 end] { if {[string match *=* $x]} break; set x }]
        if {[string tolower [lindex $nodes end]] ne $top} continue
        set nodes [lrange $nodes 0 end-1]
        if {[llength $nodes] != [llength [dict get $d pins]]} {
            ::tuvk::fail "[dict get $b file]: instance [lindex $w 0] of [dict get $d top] has [llength $nodes] nodes, the design has [llength [dict get $d pins]] pins"
        }
        set map [dict create]
        foreach p [dict get $d pins] n $nodes { dict set map $p [string tolower $n] }
        return [dict create name [string tolower [lindex $w 0]] nodes $map]
    }
    ::tuvk::fail "[dict get $b file]: no instance of [dict get $d top] (the operating-point check probes it)"
}

# Words of one circuit line by the kit's SPICE reader (comments, dot cards and blank lines give none).
proc ::tuvk::opcheck::card_words {line} {
    if {[regexp {^\s*[*.+]} $line] || [string trim $line] eq ""} { return {} }
    ::tuvk::spice::words $line
}

# The control-language expression of one window's quantity in this bench.
proc ::tuvk::opcheck::expr_of {d b inst w} {
    set net [dict get $w net]
    if {[dict get $w kind] eq "v"} {
        if {[dict exists $inst nodes $net]} {
            set node [dict get $inst nodes $net]
            return [expr {$node in {0 gnd} ? "0" : "v($node)"}]
        }
        return "v([dict get $inst name].[string tolower $net])"
    }
    # i(pin): the one voltage source on the pin's node; its branch current flows + to - inside it
    set node [dict get $inst nodes $net]
    set found {}
    foreach line [dict get $b pre] {
        set words [::tuvk::opcheck::card_words $line]
        if {![string match -nocase v* [lindex $words 0]]} continue
        lassign [lmap x [lrange $words 1 2] {string tolower $x}] np nn
        if {$np eq $node} { lappend found "-i([string tolower [lindex $words 0]])" }
        if {$nn eq $node} { lappend found "i([string tolower [lindex $words 0]])" }
    }
    if {[llength $found] != 1} {
        ::tuvk::fail "[dict get $b file]: op_sane [dict get $w name] needs exactly one voltage source on node '$node' (pin $net), found [llength $found]"
    }
    lindex $found 0
}

# Control lines that record check number k of every window: "k run index value" into opcheck.txt.
# suffix is "[0]" after a tran (its first point is its operating point), "" after an op.
proc ::tuvk::opcheck::record {exprs suffix} {
    set lines [list "let tuvk_k = tuvk_k + 1"]
    set i 0
    foreach e $exprs {
        lappend lines "unlet tuvk_q" "let tuvk_q = ($e)$suffix" \
            [format {echo "$&tuvk_k $&tuvk_run %d $&tuvk_q" >> opcheck.txt} $i]
        incr i
    }
    return $lines
}

# The bench body with the records inserted after op and tran, and an op before any other analysis;
# a Monte Carlo bench's own loop counts its runs at each reset (a looped yield bench sets tuvk_run).
# A route's control lines go first and again after every reset (a reset forgets optran).
proc ::tuvk::opcheck::instrument {d b body route} {
    variable after
    variable before
    set inst [::tuvk::opcheck::instance $d $b]
    set exprs [lmap w [::tuvk::opcheck::windows $d] { ::tuvk::opcheck::expr_of $d $b $inst $w }]
    set own [expr {[::tuvk::deck::is_mc $b] && ![dict exists $b looped]}]
    set rlines [::tuvk::opcheck::route_lines $route control]
    set out [list "* --- tuvk: operating-point records (kit/opcheck.tcl), route $route ---" \
        "let tuvk_k = 0" [expr {$own ? "let tuvk_run = -1" : "let tuvk_run = 0"}] {*}$rlines]
    foreach line $body {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word in $before} {
            lappend out "op" {*}[::tuvk::opcheck::record $exprs ""] "destroy \$curplot"
        }
        lappend out $line
        if {$word eq "reset"} { lappend out {*}$rlines }
        if {$word eq "reset" && $own} { lappend out "let tuvk_run = tuvk_run + 1" }
        if {$word in $after} { lappend out {*}[::tuvk::opcheck::record $exprs [expr {$word eq "tran" ? "\[0\]" : ""}]] }
    }
    return $out
}

# Judge a deck's opcheck.txt: dict checked n, runs (distinct runs checked), bad {{k run name value lo hi} ..}
# or dict problem <why> when the records are missing or unreadable.
proc ::tuvk::opcheck::judge {d dir {file opcheck.txt}} {
    set ws [::tuvk::opcheck::windows $d]
    set path [file join $dir $file]
    if {![file isfile $path]} { return [dict create problem "no $file written (operating points not recorded)"] }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set bad {}
    set runs [dict create]
    set points [dict create]
    foreach line $lines {
        lassign $line k run i value
        if {[llength $line] ni {3 4} || ![string is integer -strict $i] || $i >= [llength $ws]} {
            return [dict create problem "$file: record '$line' is not 'check run quantity value'"]
        }
        set w [lindex $ws $i]
        if {![string is double -strict $value]} {
            return [dict create problem "operating-point quantity [dict get $w name] could not be read ('$value'): no such node or source in this view"]
        }
        dict set runs $run 1
        dict set points [list $k $run] 1
        if {!($value >= [dict get $w lo] && $value <= [dict get $w hi])} {
            lappend bad [list $k $run [dict get $w name] $value [dict get $w lo] [dict get $w hi]]
        }
    }
    if {![dict size $points]} { return [dict create problem "no operating point recorded in $file"] }
    dict create checked [dict size $points] runs [dict size $runs] bad $bad
}

# Runs with an unphysical point, sorted.
proc ::tuvk::opcheck::bad_runs {judged} {
    lsort -integer -unique [lmap x [dict get $judged bad] {lindex $x 1}]
}

# One line naming the first unphysical point: deck, run, seed, quantity, value and window.
proc ::tuvk::opcheck::reason {deck judged routes} {
    lassign [lindex [dict get $judged bad] 0] k run name value lo hi
    set runtxt [expr {$run >= 0 && [dict get $deck runs] > 1 ? "run $run" : "the run"}]
    set npoints [llength [lsort -unique [lmap x [dict get $judged bad] {lrange $x 0 1}]]]
    format "operating point not physical after %s: %s seed %s, operating point %s: %s = %.4g outside %g..%g (%d of %d points bad) in %s" \
        $routes $runtxt [dict get $deck seed] $k $name $value $lo $hi $npoints [dict get $judged checked] [dict get $deck dir]
}

# Lines a route adds to the netlist or the control block (route 1, the plain deck: none).
proc ::tuvk::opcheck::route_lines {route part} {
    variable routes
    expr {$route > 1 ? [dict get $routes $route $part] : {}}
}

# The last route, and what a route does (for reports).
proc ::tuvk::opcheck::last_route {} { variable routes; tcl::mathfunc::max {*}[dict keys $routes] }
proc ::tuvk::opcheck::route_what {route} {
    variable routes
    expr {$route > 1 ? [dict get $routes $route what] : "Newton from the nodeset"}
}
