# The specification table of a design: one checked dict per row of spec.tsv.
namespace eval ::tuvk::spec {
    variable columns {id quantity cmp limit unit brief revised reason bench measure}
}

# Load and check spec.tsv; any malformed row stops the kit naming the file and line.
proc ::tuvk::spec::load {file} {
    variable columns
    set rows [::tuvk::table::read $file $columns]
    set seen {}
    foreach r $rows {
        set where "$file line [dict get $r line] (row '[dict get $r id]')"
        ::tuvk::spec::check_row $r $where
        if {[dict get $r id] in $seen} { ::tuvk::fail "$where: id used twice" }
        lappend seen [dict get $r id]
    }
    if {$rows eq ""} { ::tuvk::fail "$file: no specification rows" }
    return $rows
}

# Check one row's fields; the message says which field is wrong and why.
proc ::tuvk::spec::check_row {r where} {
    foreach c {id quantity brief bench measure} {
        if {[dict get $r $c] eq ""} { ::tuvk::fail "$where: empty '$c'" }
    }
    set cmp [dict get $r cmp]
    if {$cmp ni {min max range}} { ::tuvk::fail "$where: unknown comparison '$cmp' (min, max or range)" }
    set unit [dict get $r unit]
    if {$unit eq ""} { ::tuvk::fail "$where: missing unit" }
    if {![::tuvk::units::known $unit]} { ::tuvk::fail "$where: unknown unit '$unit' (see kit/units.tcl)" }
    ::tuvk::spec::bounds $r $where
    set rev [dict get $r revised]
    if {$rev ni {yes no}} { ::tuvk::fail "$where: revised is '$rev', expected yes or no" }
    if {$rev eq "yes" && [dict get $r reason] in {"" -}} { ::tuvk::fail "$where: revised limit without a reason" }
}

# The numeric bounds {lo hi} of a row (empty string = unbounded); a non-number is malformed.
proc ::tuvk::spec::bounds {r {where ""}} {
    set limit [dict get $r limit]
    set parts [expr {[dict get $r cmp] eq "range" ? [split [string map {.. \x01} $limit] \x01] : [list $limit]}]
    foreach p $parts {
        if {![string is double -strict $p]} { ::tuvk::fail "$where: limit '$limit' is not [expr {[dict get $r cmp] eq "range" ? "a numeric range lo..hi" : "a number"}]" }
    }
    switch [dict get $r cmp] {
        min   { return [list $limit ""] }
        max   { return [list "" $limit] }
        range {
            if {[llength $parts] != 2 || [lindex $parts 0] > [lindex $parts 1]} { ::tuvk::fail "$where: range limit '$limit' must be lo..hi with lo <= hi" }
            return $parts
        }
    }
}

# The limit as printed in tables: >=4, <=1.5, 1..3.
proc ::tuvk::spec::limit_text {r} {
    string cat [dict get {min >= max <= range {}} [dict get $r cmp]] [dict get $r limit]
}

# Keep only the rows named in -rows (comma list); an unknown name is bad input.
proc ::tuvk::spec::select {rows names file} {
    if {$names eq ""} { return $rows }
    set ids [lmap r $rows {dict get $r id}]
    foreach n [split $names ,] {
        if {$n ni $ids} { ::tuvk::fail "$file: -rows names '$n', which is not a row id" }
    }
    lmap r $rows { if {[dict get $r id] in [split $names ,]} { set r } else continue }
}
