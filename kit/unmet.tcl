# The one list of figures not yet met: <design>/unmet.tsv names every row whose brief figure the
# design does not yet meet as the brief writes it, and the corners where it misses it. A FAIL of a
# listed row at one of its corners is the only verdict a check may report without failing; a listed
# row that passes at every one of its corners that a run judged fails that run (the list only
# shrinks), and no release is cut while the list holds a row.
namespace eval ::tuvk::unmet {
    variable columns {row brief corners reason}
}
namespace eval ::tuvk::cmd {}

# The list as dict row -> {brief corners reason line}; no file is an empty list. Each row must be a
# spec row judged against the brief's own figure (not revised) and quote that figure exactly; its
# corners (a comma list) must be corners of corners.tsv.
proc ::tuvk::unmet::load {d spec} {
    variable columns
    set file [file join [dict get $d dir] unmet.tsv]
    if {![file isfile $file]} { return {} }
    set byid [dict create]
    foreach r $spec { dict set byid [dict get $r id] $r }
    set names [lmap c [::tuvk::corners::load [file join [dict get $d dir] corners.tsv]] {dict get $c name}]
    set out [dict create]
    foreach u [::tuvk::table::read $file $columns] {
        set where "$file line [dict get $u line] (row '[dict get $u row]')"
        if {![dict exists $byid [dict get $u row]]} { ::tuvk::fail "$where: no such row in spec.tsv" }
        set r [dict get $byid [dict get $u row]]
        if {[dict get $u brief] ne [dict get $r brief]} { ::tuvk::fail "$where: brief '[dict get $u brief]' is not the spec row's '[dict get $r brief]'" }
        if {[dict get $r revised] ne "no"} { ::tuvk::fail "$where: the spec row's limit is revised; a listed row is judged against the brief's own figure" }
        if {![regexp {^[A-Za-z0-9_]+(,[A-Za-z0-9_]+)*$} [dict get $u corners]]} { ::tuvk::fail "$where: corners '[dict get $u corners]' must be a comma list of the corners where the figure is not met" }
        foreach c [split [dict get $u corners] ,] {
            if {$c ni $names} { ::tuvk::fail "$where: corner '$c' is not in corners.tsv" }
        }
        dict set u corners [split [dict get $u corners] ,]
        if {[dict get $u reason] in {"" -}} { ::tuvk::fail "$where: no reason" }
        if {[dict exists $out [dict get $u row]]} { ::tuvk::fail "$where: row listed twice" }
        dict set out [dict get $u row] $u
    }
    return $out
}

# Is this verdict a cell the list holds (its row listed, at one of the row's corners)?
proc ::tuvk::unmet::held {unmet v} {
    expr {[dict exists $unmet [dict get $v row]] && [dict get $v corner] in [dict get $unmet [dict get $v row] corners]}
}

# Counts of a run's verdicts with the list applied: PASS, FAIL (not listed), ERROR, LISTED (FAILs of
# listed rows at their corners), and met: listed rows judged at some of their corners in this run
# and passing at every one of them.
proc ::tuvk::unmet::count {verdicts unmet} {
    set n [dict create PASS 0 FAIL 0 ERROR 0 LISTED 0 met {}]
    set rows [dict create]
    foreach v $verdicts {
        set k [dict get $v verdict]
        set held [::tuvk::unmet::held $unmet $v]
        if {$k eq "FAIL" && $held} { set k LISTED }
        dict incr n $k
        if {$held} { dict lappend rows [dict get $v row] [dict get $v verdict] }
    }
    dict for {row kinds} $rows {
        if {[lsort -unique $kinds] eq "PASS"} { dict lappend n met $row }
    }
    return $n
}

# Printed lines of the list, each starting "unmet:" (CI prints them again at its end): the count, then
# per row the brief's figure, its corners, the worst value of this run there with corner and view (or
# that this run did not judge it there), and the reason.
proc ::tuvk::unmet::lines {d unmet verdicts} {
    set file [file join [dict get $d dir] unmet.tsv]
    set out [list "unmet: [dict get $d name]: [dict size $unmet] figure(s) of the brief not yet met ($file)"]
    dict for {row u} $unmet {
        set vs [lmap v $verdicts { if {[::tuvk::unmet::held $unmet $v] && [dict get $v row] eq $row && [string is double -strict [dict get $v margin]]} { set v } else continue }]
        set worst [expr {$vs eq "" ? "not judged at those corners in this run" : [apply {{vs} {
            set w [lindex [lsort -real -index 1 [lmap v $vs {list $v [dict get $v margin]}]] 0 0]
            format "worst %s %s at %s %s (limit %s)" [dict get $w value] [dict get $w unit] [dict get $w corner] [dict get $w view] [dict get $w limit]
        }} $vs]}]
        lappend out "unmet:   $row: brief [dict get $u brief] not met at [join [dict get $u corners] ,]; $worst; [dict get $u reason]"
    }
    return $out
}

# Lines for listed rows that now pass (they must leave the list).
proc ::tuvk::unmet::met_lines {d n} {
    lmap row [dict get $n met] {
        string cat "unmet: [dict get $d name]: row '$row' passes at every corner of its list that this run judged: " \
            "remove it from [file join [dict get $d dir] unmet.tsv] (the list only shrinks)"
    }
}

# tuvk unmet: print the list with this run's worst values (and the PVT run's with -pvt); exit 1 when a
# listed row now passes at its corners.
proc ::tuvk::cmd::unmet {args} {
    set o [::tuvk::options unmet $args {
        {design.arg ""    "design folder, e.g. designs/refchan"}
        {build.arg  build "build root (its verdicts.tsv gives the worst values)"}
        {pvt.arg    ""    "build root of the PVT run, whose verdicts count too"}
    }]
    if {[dict get $o design] eq ""} { ::tuvk::fail "unmet: -design designs/<name> is required" }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    set unmet [::tuvk::unmet::load $d [::tuvk::spec::load [file join [dict get $d dir] spec.tsv]]]
    set file [file join [dict get $d build] verdicts.tsv]
    set verdicts [expr {[file isfile $file] ? [::tuvk::table::read $file $::tuvk::verdict::columns] : {}}]
    if {[dict get $o pvt] ne ""} { lappend verdicts {*}[lindex [::tuvk::verdict::pvt_run $d [dict get $o pvt]] 1] }
    set n [::tuvk::unmet::count $verdicts $unmet]
    foreach l [concat [::tuvk::unmet::lines $d $unmet $verdicts] [::tuvk::unmet::met_lines $d $n]] { puts $l }
    expr {[llength [dict get $n met]] > 0}
}
