# The corner list of a design: model sections, supply and temperature per named corner.
namespace eval ::tuvk::corners {
    variable columns {name mos res cap vdd temp sets reason}
    # Which corner library each column selects a section of.
    variable libs {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib}
}

# Load and check corners.tsv; sections are checked against the PDK's own corner files.
proc ::tuvk::corners::load {file} {
    variable columns
    set rows [::tuvk::table::read $file $columns]
    set seen {}
    foreach c $rows {
        set where "$file line [dict get $c line] (corner '[dict get $c name]')"
        ::tuvk::corners::check $c $where
        if {[dict get $c name] in $seen} { ::tuvk::fail "$where: corner name used twice" }
        lappend seen [dict get $c name]
    }
    return $rows
}

# Check one corner: a folder-safe name, real library sections, numeric VDD and temperature, sets.
proc ::tuvk::corners::check {c where} {
    variable libs
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $c name]]} { ::tuvk::fail "$where: name must be letters, digits or _" }
    dict for {col lib} $libs {
        set s [dict get $c $col]
        if {[string tolower $s] ni [::tuvk::pdk::sections $lib]} {
            ::tuvk::fail "$where: '$s' is not a section of $lib (has: [join [::tuvk::pdk::sections $lib] {, }])"
        }
    }
    foreach col {vdd temp} {
        if {![string is double -strict [dict get $c $col]]} { ::tuvk::fail "$where: $col '[dict get $c $col]' is not a number" }
    }
    if {![regexp {^[a-z0-9_]+(,[a-z0-9_]+)*$} [dict get $c sets]]} { ::tuvk::fail "$where: sets '[dict get $c sets]' must be a comma list such as test,main" }
}

# Corners of a set, or the corners named in an explicit comma list (unknown name = bad input).
proc ::tuvk::corners::select {corners set names file} {
    if {$names ne ""} {
        set all [lmap c $corners {dict get $c name}]
        foreach n [split $names ,] {
            if {$n ni $all} { ::tuvk::fail "$file: no corner named '$n'" }
        }
        return [lmap c $corners { if {[dict get $c name] in [split $names ,]} { set c } else continue }]
    }
    lmap c $corners { if {$set in [split [dict get $c sets] ,]} { set c } else continue }
}

# The .lib lines a deck at this corner starts with (absolute paths into the PDK).
proc ::tuvk::corners::lib_lines {c} {
    variable libs
    lmap {col lib} $libs { format ".lib %s %s" [::tuvk::pdk::corner_lib $lib] [dict get $c $col] }
}
