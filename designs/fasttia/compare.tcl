#!/usr/bin/env tclsh
# The side-by-side page of issue 15: refchan and fasttia row by row, each corner as schematic /
# extracted, and jitter against charge for both on one plot; written from the runs, never by hand.
#   tclsh designs/fasttia/compare.tcl ?-build build? ?-ref build-or-datasheet?
# fasttia's figures: <build>/fasttia/verdicts.tsv and <build>/fasttia/hand/sweep_tt.tsv (tuvk run,
# tuvk hand). refchan's: <ref>/refchan/verdicts.tsv when that run exists, else refchan's committed
# designs/refchan/datasheet.md (its main run; make test's sheetcheck holds it to the run).
# Writes designs/fasttia/compare.md and designs/fasttia/compare/jitter.png.
package require Tcl 8.6
package require csv

namespace eval ::cmp {
    variable here [file dirname [file normalize [info script]]]
    variable repo [file dirname [file dirname $here]]
    variable corners {tt ff ss}
}

# Tab-separated table with a header line: a list of dicts.
proc ::cmp::tsv {file} {
    set f [open $file]; fconfigure $f -encoding utf-8
    set lines [split [string trimright [read $f] \n] \n]; close $f
    set head [split [lindex $lines 0] \t]
    lmap l [lrange $lines 1 end] { set r {}; foreach h $head v [split $l \t] { dict set r $h $v }; set r }
}

# Cells {row corner} -> "schematic / extracted" from a verdicts.tsv (n/r where a view was not run).
proc ::cmp::cells_run {file} {
    set v {}
    foreach r [::cmp::tsv $file] { dict set v [list [dict get $r row] [dict get $r corner] [dict get $r view]] [dict get $r value] }
    set out {}
    foreach k [dict keys $v] {
        lassign $k row corner view
        set s [expr {[dict exists $v [list $row $corner schematic]] ? [dict get $v [list $row $corner schematic]] : "n/r"}]
        set e [expr {[dict exists $v [list $row $corner extracted]] ? [dict get $v [list $row $corner extracted]] : "n/r"}]
        dict set out [list $row $corner] [expr {$view in {schematic extracted} ? "$s / $e" : [dict get $v $k]}]
    }
    return $out
}

# Cells {row corner} from a datasheet.md's specification table (columns named in its header).
proc ::cmp::cells_sheet {file} {
    set f [open $file]; fconfigure $f -encoding utf-8
    set lines [split [read $f] \n]; close $f
    set out {}
    set cols {}
    foreach l $lines {
        if {![string match {|*} $l]} { if {$cols ne ""} break; continue }
        set fields [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lindex $fields 0] eq "row"} { set cols $fields; continue }
        if {$cols eq "" || [string match {---*} [lindex $fields 0]]} continue
        foreach c $cols x $fields {
            if {$c ni {row quantity brief {our limit} {worst margin} verdict} && $x ne ""} {
                dict set out [list [lindex $fields 0] [expr {$c eq "step" ? "-" : $c}]] $x
            }
        }
    }
    return $out
}

# One charge's jitter per corner and view from cells: "schematic / extracted" -> two numbers (or "").
proc ::cmp::pair {cell} {
    lmap x [split $cell /] { set x [string trim $x]; expr {[string is double -strict $x] ? $x : ""} }
}

proc ::cmp::main {argv} {
    variable here; variable repo; variable corners
    set o [dict create -build [file join $repo build] -ref ""]
    foreach {k v} $argv { if {![dict exists $o $k]} { puts stderr "compare.tcl: unknown option $k"; exit 2 }; dict set o $k $v }
    set build [dict get $o -build]
    set fv [file join $build fasttia verdicts.tsv]
    if {![file isfile $fv]} { puts stderr "compare.tcl: no $fv (run: tclsh kit/tuvk.tcl run -design designs/fasttia -set test)"; exit 2 }
    set fast [::cmp::cells_run $fv]
    set ref [dict get $o -ref]
    if {$ref eq ""} { set ref [file join $build refchan verdicts.tsv] }
    if {[file isdirectory $ref]} { set ref [file join $ref refchan verdicts.tsv] }
    if {[file isfile $ref] && [file extension $ref] eq ".tsv"} {
        set refc [::cmp::cells_run $ref]; set refsrc "run $ref"
    } else {
        set ref [file join $repo designs refchan datasheet.md]
        set refc [::cmp::cells_sheet $ref]; set refsrc "refchan's committed datasheet (designs/refchan/datasheet.md)"
    }
    set spec [::cmp::tsv_spec [file join $here spec.tsv]]

    set md {}
    lappend md "# refchan against fasttia, row by row" ""
    lappend md "Written by `tclsh designs/fasttia/compare.tcl` from the runs; do not edit by hand." ""
    lappend md "fasttia: [file join [file tail $build] fasttia verdicts.tsv] ([clock format [file mtime $fv] -format {%Y-%m-%d %H:%M} -gmt 1] UTC). refchan: $refsrc." ""
    lappend md "Each cell: schematic / extracted (n/r: the view was not run). fasttia's spec rows (designs/fasttia/spec.tsv) in its order; its limit beside the row." ""
    lappend md "| row | fasttia limit | [join [lmap c $corners {string cat "refchan $c | fasttia $c"}] { | }] |"
    lappend md "|[string repeat ---| [expr {2 + 2 * [llength $corners]}]]"
    foreach r $spec {
        lassign $r id cmp limit unit
        set cells {}
        foreach c [expr {$id in {offset} ? {mc mcff mcss} : ($id eq "area" ? {- {} {}} : $corners)}] {
            lappend cells [expr {[dict exists $refc [list $id $c]] ? [dict get $refc [list $id $c]] : ""}]
            lappend cells [expr {[dict exists $fast [list $id $c]] ? [dict get $fast [list $id $c]] : ""}]
        }
        lappend md "| $id | [dict get {min >= max <= range {}} $cmp]$limit $unit | [join $cells { | }] |"
    }
    lappend md "" "Offset: corners mc / mcff / mcss (Monte Carlo). Area: the layout step (one value)." ""

    # jitter against charge: the jitter bench's 3 and 9 fC points per channel, view and corner tt,
    # and fasttia's hand model curve (tuvk hand, tt).
    set dat [file join $here compare jitter.dat]
    file mkdir [file dirname $dat]
    set f [open $dat w]
    set series {}
    foreach {name cells} [list refchan $refc fasttia $fast] {
        foreach view {schematic extracted} k {0 1} {
            set pts {}
            foreach {row q} {jitter3 3 jitter9 9} {
                if {![dict exists $cells [list $row tt]]} continue
                set x [lindex [::cmp::pair [dict get $cells [list $row tt]]] $k]
                if {$x ne ""} { lappend pts "$q $x" }
            }
            if {[llength $pts]} { puts $f "# $name $view tt"; puts $f [join $pts \n]; puts $f "\n"; lappend series "$name $view (tt, jitter bench)" }
        }
    }
    set sweep [file join $build fasttia hand sweep_tt.tsv]
    if {[file isfile $sweep]} {
        puts $f "# fasttia hand"
        foreach r [::cmp::tsv $sweep] { if {[dict get $r figure] eq "jitter"} { puts $f "[expr {[dict get $r x] * 1e15}] [expr {[dict get $r y] * 1e12}]" } }
        puts $f "\n"
        lappend series "fasttia hand model (4.75 at the TIA output, tt)"
    }
    close $f
    set png [file join $here compare jitter.png]
    set plot "set terminal pngcairo size 720,480; set output '$png'; set logscale xy; set xrange \[1:12\]; set xlabel 'charge (fC)'; set ylabel 'jitter (ps)'; set grid; set key top right; plot"
    set parts {}
    set i 0
    foreach s $series {
        set style [expr {[string match "*hand*" $s] ? "with lines lw 2" : "with linespoints pt 7 ps 1.5"}]
        lappend parts "'$dat' index $i $style title '$s'"
        incr i
    }
    exec gnuplot -e "$plot [join $parts {, }]"
    file delete $dat
    lappend md "## Jitter against charge" "" {![jitter against charge](compare/jitter.png)} ""
    lappend md "Points: each channel's jitter bench at 3 and 9 fC (half-amplitude threshold), tt, per view run; line: fasttia's hand model (eq. 4.75 at the TIA output) over 1-12 fC."
    set f [open [file join $here compare.md] w]; fconfigure $f -encoding utf-8
    puts $f [join $md \n]; close $f
    puts "compare: wrote [file join $here compare.md] and $png"
}

# spec rows as {id cmp limit unit}, in the file's order.
proc ::cmp::tsv_spec {file} {
    set f [open $file]; fconfigure $f -encoding utf-8
    set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        if {$l eq "" || [string index $l 0] eq "#" || [string match "id\t*" $l]} continue
        set x [split $l \t]
        lappend out [list [lindex $x 0] [lindex $x 2] [lindex $x 3] [lindex $x 4]]
    }
    return $out
}

::cmp::main $argv
