# Commented TSV tables (spec.tsv, corners.tsv): read with tcllib csv, written atomically.
package require csv
namespace eval ::tuvk::table {}

# Read a table a kit step writes, or stop with that step ("no <file> (run: tuvk <step>)").
proc ::tuvk::table::need {file columns step} {
    if {![file isfile $file]} { ::tuvk::fail "no $file (run: tuvk $step)" }
    ::tuvk::table::read $file $columns
}

# Read a table whose header must be exactly $columns; returns a list of dicts with a 'line' key.
proc ::tuvk::table::read {file columns} {
    if {![file isfile $file]} { ::tuvk::fail "$file: no such file" }
    set f [open $file]
    fconfigure $f -encoding utf-8
    set lines [split [::read $f] \n]
    close $f
    set rows {}
    set header {}
    set n 0
    foreach text $lines {
        incr n
        set text [string trimright $text \r]
        if {[string trim $text] eq "" || [string index [string trimleft $text] 0] eq "#"} continue
        set fields [lmap x [::csv::split $text \t] {string trim $x}]
        if {$header eq ""} {
            set header $fields
            if {$header ne $columns} {
                ::tuvk::fail "$file line $n: header is '[join $header { }]', expected '[join $columns { }]' (tab-separated)"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            ::tuvk::fail "$file line $n: [llength $fields] tab-separated fields, expected [llength $columns] ([join $columns { }])"
        }
        set row [dict create line $n]
        foreach c $columns v $fields { dict set row $c $v }
        lappend rows $row
    }
    if {$header eq ""} { ::tuvk::fail "$file: no header line" }
    return $rows
}

# Write a table to a temporary file and rename it, so a reader never sees half of it.
proc ::tuvk::table::write {file columns rows} {
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set f [open $tmp w]
    fconfigure $f -encoding utf-8
    puts $f [join $columns \t]
    foreach r $rows {
        puts $f [join [lmap c $columns {dict get $r $c}] \t]
    }
    close $f
    file rename -force $tmp $file
}
