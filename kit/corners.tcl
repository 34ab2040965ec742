# The corner list of a design: model sections, supply and temperature per named corner.
namespace eval ::tuvk::corners {
    variable columns {name mos res cap vdd temp sets reason}
    # With SiGe HBTs (npn13G2 family) a design adds column hbt after cap: a section of cornerHBT.lib.
    variable columns_hbt {name mos res cap hbt vdd temp sets reason}
    # Which corner library each column selects a section of (hbt only where the file has the column).
    variable libs {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib hbt cornerHBT.lib}
}

# Load and check corners.tsv; sections are checked against the PDK's own corner files.
proc ::tuvk::corners::load {file} {
    variable columns
    variable columns_hbt
    set rows [::tuvk::table::read $file [expr {[::tuvk::corners::has_hbt $file] ? $columns_hbt : $columns}]]
    set seen {}
    foreach c $rows {
        set where "$file line [dict get $c line] (corner '[dict get $c name]')"
        ::tuvk::corners::check $c $where
        if {[dict get $c name] in $seen} { ::tuvk::fail "$where: corner name used twice" }
        lappend seen [dict get $c name]
    }
    return $rows
}

# Whether a corner file's header names the optional hbt column (first non-comment line).
proc ::tuvk::corners::has_hbt {file} {
    if {![file isfile $file]} { return 0 }
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    foreach l $lines {
        if {[string trim $l] eq "" || [string index [string trimleft $l] 0] eq "#"} continue
        return [expr {"hbt" in [split [string trim $l] \t]}]
    }
    return 0
}

# Check one corner: a folder-safe name, real library sections, numeric VDD and temperature, sets.
proc ::tuvk::corners::check {c where} {
    variable libs
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $c name]]} { ::tuvk::fail "$where: name must be letters, digits or _" }
    dict for {col lib} $libs {
        if {![dict exists $c $col]} continue
        set s [string tolower [dict get $c $col]]
        set has [join [::tuvk::pdk::sections $lib] {, }]
        set base [::tuvk::corners::statmm_base $s]
        if {$base eq "" && $s ni [::tuvk::pdk::sections $lib]} {
            ::tuvk::fail "$where: '[dict get $c $col]' is not a section of $lib (has: $has; or <section>_stat+mismatch)"
        }
        foreach n [expr {$base eq "" ? {} : [list $base ${base}_stat ${base}_mismatch]}] {
            if {$n ni [::tuvk::pdk::sections $lib]} {
                ::tuvk::fail "$where: '[dict get $c $col]' needs section '$n', which $lib lacks (has: $has)"
            }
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
    set lines {}
    dict for {col lib} $libs {
        if {![dict exists $c $col]} continue
        set s [string tolower [dict get $c $col]]
        set base [::tuvk::corners::statmm_base $s]
        if {$base eq ""} {
            lappend lines [format ".lib %s %s" [::tuvk::pdk::corner_lib $lib] [dict get $c $col]]
        } else {
            lappend lines {*}[::tuvk::corners::statmm_lines $lib $base]
        }
    }
    return $lines
}

# The base section of a column value '<base>_stat+mismatch', or "" for a plain section name.
proc ::tuvk::corners::statmm_base {s} {
    if {[regexp {^(\S+)_stat\+mismatch$} $s -> base]} { return $base }
    return ""
}

# Global process variation and per-instance mismatch together. Loading both PDK sections does not
# work: the second redefines the device subcircuits (ignored by ngspice) or resets the process
# parameters to nominal. So: the _stat section's parameters and statistics files, then the model
# files of the _mismatch section in place of the _stat section's nominal model files.
proc ::tuvk::corners::statmm_lines {lib base} {
    set dir [file dirname [::tuvk::pdk::corner_lib $lib]]
    set nominal [::tuvk::corners::includes [::tuvk::pdk::section_lines $lib $base]]
    set lines [list "* tuvk: $lib ${base}_stat with the model files of ${base}_mismatch"]
    foreach l [::tuvk::pdk::section_lines $lib ${base}_stat] {
        set inc [::tuvk::corners::includes [list $l]]
        if {$inc eq ""} { lappend lines $l } elseif {$inc ni $nominal} { lappend lines ".include [file join $dir $inc]" }
    }
    foreach inc [::tuvk::corners::includes [::tuvk::pdk::section_lines $lib ${base}_mismatch]] {
        lappend lines ".include [file join $dir $inc]"
    }
    return $lines
}

# File names of the .include lines among section lines.
proc ::tuvk::corners::includes {lines} {
    lmap l $lines { if {[regexp -nocase {^\.include\s+(\S+)} $l -> f]} { set f } else continue }
}
