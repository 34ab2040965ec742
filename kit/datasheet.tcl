# Datasheet: designs/<name>/datasheet.md and its PNG plots, from this run's verdicts, yield and deck data.
# A run that failed writes the datasheet with the failing rows marked and a NOT SIGNED OFF banner; a
# missing or stale input writes none and removes the old one, so no datasheet ever looks complete wrongly.
package require sha256
namespace eval ::tuvk::datasheet {
    variable plotdir [file join $::tuvk::kitdir plots]
}
namespace eval ::tuvk::cmd {}

# A plot's data problem: the plot is left out and named in the banner, the datasheet still written.
proc ::tuvk::datasheet::nodata {msg} {
    return -code error -errorcode {TUVK DATA} $msg
}

# Everything the tables need, checked: spec, corners, verdicts, decks and yield of one run.
proc ::tuvk::datasheet::inputs {d} {
    set build [dict get $d build]
    if {![dict exists $d yield_typical]} { ::tuvk::fail "[dict get $d file]: missing key 'yield_typical' (the corner whose deck data the plots show)" }
    set in [dict create d $d build $build]
    dict set in spec [::tuvk::spec::load [file join [dict get $d dir] spec.tsv]]
    dict set in unmet [::tuvk::unmet::load $d [dict get $in spec]]
    dict set in corners [::tuvk::corners::load [file join [dict get $d dir] corners.tsv]]
    dict set in verdicts [::tuvk::table::need [file join $build verdicts.tsv] $::tuvk::verdict::columns run]
    dict set in decks [::tuvk::table::need [file join $build decks.tsv] $::tuvk::core::deck_columns run]
    dict set in yield [::tuvk::table::need [file join $build yield.tsv] $::tuvk::yield::columns yield]
    dict set in yieldrun [lindex [::tuvk::table::need [file join $build yield run.tsv] $::tuvk::yield::run_columns yield] 0]
    dict set in run [lindex [::tuvk::table::need [file join $build run.tsv] $::tuvk::core::run_columns run] 0]
    dict set in measures [::tuvk::table::need [file join $build measures.tsv] $::tuvk::core::measure_columns run]
    dict set in data [::tuvk::table::need [file join $build data.tsv] $::tuvk::core::data_columns run]
    dict set in start [dict get $in run started]
    foreach f [list [file join $build yield.tsv] [file join $build yield run.tsv]] {
        if {[file mtime $f] < [dict get $in start]} { ::tuvk::fail "$f is older than the main run (run: tuvk yield)" }
    }
    return $in
}

# The PVT run's verdicts (none without -pvt), started no earlier than the main run, so the sheet never
# shows the worst corners of another design state.
proc ::tuvk::datasheet::pvt_verdicts {in root} {
    if {$root eq ""} { return {} }
    lassign [::tuvk::verdict::pvt_run [dict get $in d] $root] started verdicts
    if {$started < [dict get $in start]} { ::tuvk::fail "[file join $root [dict get $in d name] run.tsv]: the PVT run is older than the main run (run: tuvk run -set pvt -build $root)" }
    return $verdicts
}

# Path of a data file a bench wrote in this run at the typical corner (schematic), as the run copied
# it (data.tsv); else a data problem.
proc ::tuvk::datasheet::data {in bench file} {
    set typ [dict get $in d yield_typical]
    foreach r [dict get $in data] {
        if {[dict get $r view] eq "schematic" && [dict get $r corner] eq $typ && [dict get $r bench] eq $bench && [dict get $r file] eq $file} {
            return [file join [dict get $in build] data schematic $typ $bench $file]
        }
    }
    ::tuvk::datasheet::nodata "no data file $file of bench $bench at $typ (schematic) in this run's data.tsv"
}

# The spec row with this id (a design.tcl plot naming no row is bad input).
proc ::tuvk::datasheet::row {in id} {
    set r [::tuvk::datasheet::pick [dict get $in spec] id $id]
    if {$r ne ""} { return $r }
    ::tuvk::fail "[dict get $in d file]: datasheet_plots names row '$id', which spec.tsv lacks"
}

# One SI measure of a bench at the typical corner (schematic) from this run's measures.tsv.
proc ::tuvk::datasheet::measure {in bench name} {
    set typ [dict get $in d yield_typical]
    foreach r [dict get $in measures] {
        if {[dict get $r view] eq "schematic" && [dict get $r corner] eq $typ && [dict get $r bench] eq $bench
            && [dict get $r measure] eq $name && [string is double -strict [dict get $r value]]} { return [dict get $r value] }
    }
    ::tuvk::datasheet::nodata "measure $name of $bench at $typ missing in this run's measures.tsv"
}

# Run one kit/plots script with the shared look; a gnuplot error is a data problem of that plot.
proc ::tuvk::datasheet::gnuplot {script out args} {
    variable plotdir
    if {[catch {exec gnuplot -e "load '[file join $plotdir common.gp]'" -c [file join $plotdir $script] $out {*}$args 2>@1} msg]} {
        ::tuvk::datasheet::nodata "gnuplot $script: [lindex [split $msg \n] end]"
    }
}

# Write a small data file for a plot (lists of numbers, one line each) under build/<name>/datasheet_data/.
proc ::tuvk::datasheet::dat {in name lines} {
    set file [file join [dict get $in build] datasheet_data $name]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join [lmap l $lines {join $l " "}] \n]
    close $f
    return $file
}

# Output waveforms: spec {bench file title ...} (time, v(out) files the benches wrote).
proc ::tuvk::datasheet::plot_wave {in out spec} {
    set args {}
    foreach {bench file title} $spec { lappend args [::tuvk::datasheet::data $in $bench $file] $title }
    ::tuvk::datasheet::gnuplot wave.gp $out {*}$args
    return "Output v(out) for sensor charges [join [lmap {b f t} $spec {set t}] {, }] (typical corner, schematic)."
}

# Output noise density: spec {bench file} (.noise onoise_spectrum written by wrdata).
proc ::tuvk::datasheet::plot_noise {in out spec} {
    ::tuvk::datasheet::gnuplot noise.gp $out [::tuvk::datasheet::data $in {*}$spec]
    return "Output noise spectral density at out (typical corner, schematic)."
}

# AC response with the high-pass corner: spec {bench file measure}.
proc ::tuvk::datasheet::plot_ac {in out spec} {
    lassign $spec bench file m
    set f [::tuvk::datasheet::measure $in $bench $m]
    ::tuvk::datasheet::gnuplot ac.gp $out [::tuvk::datasheet::data $in $bench $file] $f
    return [format "Channel transimpedance; dashed: high-pass corner %.3g MHz (typical corner, schematic)." [expr {$f / 1e6}]]
}

# Jitter vs charge: spec {bench {measure charge row} ...}; the hand curve is the one tuvk hand wrote
# at the typical corner from the design's hand model (hand/sweep_<corner>.tsv, figure jitter over Q).
proc ::tuvk::datasheet::plot_jitter {in out spec} {
    set pts [lassign $spec bench]
    set sim [lmap p $pts {
        lassign $p m q row
        set hi [lindex [::tuvk::spec::bounds [::tuvk::datasheet::row $in $row]] 1]
        list [expr {$q * 1e15}] [expr {[::tuvk::datasheet::measure $in $bench $m] * 1e12}] $hi
    }]
    set curve [lmap r [::tuvk::datasheet::hand_sweep $in jitter Q] { list [expr {[dict get $r x] * 1e15}] [expr {[dict get $r y] * 1e12}] }]
    ::tuvk::datasheet::gnuplot jitter.gp $out [::tuvk::datasheet::dat $in jitter_hand.dat $curve] [::tuvk::datasheet::dat $in jitter_sim.dat $sim]
    return "Jitter vs charge: ngspice noisy transients at [join [lmap p $sim {format %g [lindex $p 0]}] { and }] fC beside the limits, and the hand analysis (the design's hand model, eq. 5.3; typical corner)."
}

# Rows of one hand curve from this run's tuvk hand at the typical corner (figure over input).
proc ::tuvk::datasheet::hand_sweep {in figure input} {
    set file [file join [dict get $in build] hand sweep_[dict get $in d yield_typical].tsv]
    if {![file isfile $file] || [file mtime $file] < [dict get $in start]} { ::tuvk::datasheet::nodata "no $file from this run (run: tuvk hand -corners [dict get $in d yield_typical])" }
    set rows [lmap r [::tuvk::table::read $file {figure input x y}] { if {[dict get $r figure] eq $figure && [dict get $r input] eq $input} { set r } else continue }]
    if {$rows eq ""} { ::tuvk::datasheet::nodata "$file has no curve of $figure over $input" }
    return $rows
}

# Leading-edge and CFD walk vs charge: spec {bench file} (charge, LE and CFD crossing times per line).
proc ::tuvk::datasheet::plot_walk {in out spec} {
    set f [open [::tuvk::datasheet::data $in {*}$spec]]
    set rows [lmap l [split [read $f] \n] { if {[regexp {^\s*[-+0-9.]} $l]} { regexp -all -inline {\S+} $l } else continue }]
    close $f
    if {[llength $rows] < 2} { ::tuvk::datasheet::nodata "fewer than two charges in [lindex $spec 1]" }
    set ref [lindex [lsort -real -index 0 $rows] end]
    set pts [lmap r $rows { list [expr {[lindex $r 0] * 1e15}] [expr {([lindex $r 1] - [lindex $ref 1]) * 1e12}] [expr {([lindex $r 2] - [lindex $ref 2]) * 1e12}] }]
    ::tuvk::datasheet::gnuplot walk.gp $out [::tuvk::datasheet::dat $in walk.dat $pts]
    return [format "Crossing time vs charge relative to %g fC, leading edge and CFD (typical corner, schematic)." [expr {[lindex $ref 0] * 1e15}]]
}

# Monte Carlo histogram of a yield row with its limit: spec {row}; a magnitude row (x_rms) shows +-limit.
proc ::tuvk::datasheet::plot_hist {in out spec} {
    set r [::tuvk::datasheet::row $in $spec]
    set file [file join [dict get $in build] yield schematic $spec.dat]
    if {![file isfile $file]} { ::tuvk::datasheet::nodata "no $file (the row's Monte Carlo failed or is not in yield_rows)" }
    set f [open $file]
    set x [lmap l [split [read $f] \n] { if {[string match #* $l] || $l eq ""} continue; lindex $l 3 }]
    close $f
    lassign [::tuvk::spec::bounds $r] lo hi
    set lims [lmap b [list $lo $hi] { if {$b eq ""} continue; set b }]
    if {[string match *_rms [dict get $r measure]]} { lappend lims [expr {-$hi}] }
    set all [concat $x $lims]
    set span [expr {[tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]}]
    set bin [expr {max($span / 30.0, 1e-12)}]
    ::tuvk::datasheet::gnuplot hist.gp $out $file $bin "[dict get $r id] per run ([dict get $r unit])" \
        [expr {[tcl::mathfunc::min {*}$all] - 0.1 * $span}] [expr {[tcl::mathfunc::max {*}$all] + 0.1 * $span}] {*}$lims
    return "Monte Carlo (process and mismatch) of [dict get $r id], [llength $x] runs; red: the limit [::tuvk::datasheet::limit_cell [::tuvk::spec::limit_text $r] [dict get $r unit]][expr {[string match *_rms [dict get $r measure]] ? " on the magnitude" : ""}]."
}

# The layout picture, downscaled to at most 480 pixels wide with gnuplot: spec {} (build/<name>/layout/<top>.png).
proc ::tuvk::datasheet::plot_layout {in out spec} {
    set png [file join [dict get $in build] layout [dict get $in d top].png]
    if {![file isfile $png]} { ::tuvk::datasheet::nodata "no $png (run: tuvk layout)" }
    lassign [::tuvk::datasheet::png_size $png] w h
    set s [expr {min(1.0, 480.0 / $w)}]
    ::tuvk::datasheet::gnuplot layout.gp $out $png [expr {int($w * $s)}] [expr {int($h * $s)}]
    return "Layout of [dict get $in d top] (Magic, drawn by tuvk layout on [clock format [file mtime $png] -format %Y-%m-%d -gmt 1])."
}

# Width and height of a PNG from its header.
proc ::tuvk::datasheet::png_size {file} {
    set f [open $file rb]
    set head [read $f 24]
    close $f
    if {[string range $head 1 3] ne "PNG" || [binary scan $head @16II w h] != 2} { ::tuvk::datasheet::nodata "$file is not a PNG" }
    list $w $h
}

# Draw the design's plots (design.tcl key datasheet_plots: name kind spec ...) into $dir.
# Returns a list of dicts name file caption problem.
proc ::tuvk::datasheet::plots {in dir} {
    set d [dict get $in d]
    set plots {}
    foreach {name kind spec} [expr {[dict exists $d datasheet_plots] ? [dict get $d datasheet_plots] : {}}] {
        if {[info commands ::tuvk::datasheet::plot_$kind] eq ""} { ::tuvk::fail "[dict get $d file]: datasheet_plots: unknown kind '$kind' of plot '$name'" }
        set out [file join $dir $name.png]
        try {
            set caption [::tuvk::datasheet::plot_$kind $in $out $spec]
            lappend plots [dict create name $name file $name.png caption $caption problem ""]
        } trap {TUVK DATA} {msg} {
            file delete $out
            lappend plots [dict create name $name file "" caption "" problem $msg]
        }
    }
    return $plots
}

# Corner columns of the table: the corners in corners.tsv order that have verdicts, then '-' (steps).
proc ::tuvk::datasheet::columns {in} {
    set have [lsort -unique [lmap v [dict get $in verdicts] {dict get $v corner}]]
    set cols [lmap c [dict get $in corners] { if {[dict get $c name] in $have} { dict get $c name } else continue }]
    expr {"-" in $have ? [concat $cols -] : $cols}
}

# One table cell: the row's value per view of the design at a corner (schematic / extracted), failures
# marked.
proc ::tuvk::datasheet::cell {views vs corner} {
    set here [lmap v $vs { if {[dict get $v corner] eq $corner} { set v } else continue }]
    if {$here eq ""} { return "" }
    if {$corner eq "-"} { return [join [lmap v $here {::tuvk::datasheet::value $v}] " / "] }
    join [lmap view $views {
        set v [::tuvk::datasheet::pick $here view $view]
        expr {$v eq "" ? "n/r" : [::tuvk::datasheet::value $v]}
    }] " / "
}

# The first dict of a list whose key has this value ("" if none).
proc ::tuvk::datasheet::pick {dicts key value} {
    foreach x $dicts {
        if {[dict get $x $key] eq $value} { return $x }
    }
    return ""
}

# A verdict's value as shown: PASS plain, FAIL bold with the word, ERROR bold.
proc ::tuvk::datasheet::value {v} {
    switch [dict get $v verdict] {
        PASS  { dict get $v value }
        FAIL  { return "**[dict get $v value] FAIL**" }
        default { return "**ERROR**" }
    }
}

# Worst verdict and smallest margin of a row over all its cells ("not run" when it has none).
proc ::tuvk::datasheet::worst {vs} {
    if {$vs eq ""} { return {{**not run**} -} }
    set kinds [lmap v $vs {dict get $v verdict}]
    set verdict [expr {"ERROR" in $kinds ? "**ERROR**" : "FAIL" in $kinds ? "**FAIL**" : "PASS"}]
    set m [lmap v $vs { if {[string is double -strict [dict get $v margin]]} { dict get $v margin } else continue }]
    list $verdict [expr {$m eq "" ? "-" : [tcl::mathfunc::min {*}$m]}]
}

# Reasons the design is not signed off (empty when it is): failing cells, rows not run, views
# missing, yield errors, plots without data, listed rows that now pass.
proc ::tuvk::datasheet::problems {in plots} {
    set views [::tuvk::design::views [dict get $in d]]
    set out {}
    set n [::tuvk::unmet::count [dict get $in verdicts] [dict get $in unmet]]
    if {[dict get $n FAIL]} { lappend out "[dict get $n FAIL] verdict(s) FAIL" }
    foreach row [dict get $n met] { lappend out "row $row passes at its corners but unmet.tsv still lists it" }
    if {[dict get $n ERROR]} { lappend out "[dict get $n ERROR] verdict(s) ERROR" }
    set judged [lsort -unique [lmap v [dict get $in verdicts] {dict get $v row}]]
    foreach r [dict get $in spec] {
        if {[dict get $r id] ni $judged} { lappend out "row [dict get $r id] not run" }
    }
    set seen [lsort -unique [lmap v [dict get $in verdicts] {dict get $v view}]]
    foreach view $views {
        if {$view ni $seen} { lappend out "no $view view in verdicts.tsv" }
    }
    foreach y [dict get $in yield] {
        if {[string match ERROR* [dict get $y note]]} { lappend out "yield row [dict get $y row]: [dict get $y note]" }
    }
    set pn [::tuvk::unmet::count [dict get $in pvt] [dict get $in unmet]]
    foreach k {FAIL ERROR} {
        if {[dict get $pn $k]} { lappend out "PVT run: [dict get $pn $k] verdict(s) $k" }
    }
    foreach row [dict get $pn met] { lappend out "row $row passes at its PVT corners but unmet.tsv still lists it" }
    foreach p $plots {
        if {[dict get $p problem] ne ""} { lappend out "plot [dict get $p name]: [dict get $p problem]" }
    }
    return $out
}

# A markdown table from a header list and rows of cells ('|' in a cell escaped).
proc ::tuvk::datasheet::md_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[join [lrepeat [llength $header] ---] |]|"]
    foreach r $rows { lappend lines "| [join [lmap c $r {string map {| \\|} $c}] { | }] |" }
    join $lines \n
}

# A limit and its unit as one cell ("0.9..1.5" for a dimensionless row, "<=60 ps" otherwise).
proc ::tuvk::datasheet::limit_cell {limit unit} {
    string trim "$limit [::tuvk::units::shown $unit]"
}

# A row of ours: its reason, said once to be ours (most reasons already open with "ours").
proc ::tuvk::datasheet::ours {reason} {
    expr {[string match -nocase ours* $reason] ? $reason : "ours: $reason"}
}

# The specification table: every row, brief figure, our limit (reason if revised), values, margin, verdict.
proc ::tuvk::datasheet::spec_table {in} {
    set cols [::tuvk::datasheet::columns $in]
    set views [::tuvk::design::views [dict get $in d]]
    set header [concat {row quantity brief "our limit"} [lmap c $cols {expr {$c eq "-" ? "step" : $c}}] {"worst margin" verdict}]
    set rows [lmap r [dict get $in spec] {
        set vs [lmap v [dict get $in verdicts] { if {[dict get $v row] eq [dict get $r id]} { set v } else continue }]
        set limit [::tuvk::datasheet::limit_cell [::tuvk::spec::limit_text $r] [dict get $r unit]]
        if {[dict get $r revised] eq "yes"} { append limit " (revised: [dict get $r reason])" }
        lassign [::tuvk::datasheet::worst $vs] verdict margin
        set brief [expr {[dict get $r brief] eq "-" ? "– ([::tuvk::datasheet::ours [dict get $r reason]])" : [dict get $r brief]}]
        concat [list [dict get $r id] [dict get $r quantity] $brief $limit] \
            [lmap c $cols {::tuvk::datasheet::cell $views $vs $c}] [list $margin $verdict]
    }]
    ::tuvk::datasheet::md_table $header $rows
}

# The PVT table: per row its worst cell over the PVT run's corners (smallest margin), with corner and
# view, and how many cells pass.
proc ::tuvk::datasheet::pvt_table {in} {
    set rows {}
    foreach r [dict get $in spec] {
        set vs [lmap v [dict get $in pvt] { if {[dict get $v row] eq [dict get $r id]} { set v } else continue }]
        if {$vs eq ""} continue
        set judged [lmap v $vs { if {[string is double -strict [dict get $v margin]]} { set v } else continue }]
        set worst [lindex [lsort -real -index 1 [lmap v $judged {list $v [dict get $v margin]}]] 0 0]
        set errors [llength [lmap v $vs { if {[dict get $v verdict] eq "ERROR"} { set v } else continue }]]
        set pass [llength [lmap v $vs { if {[dict get $v verdict] eq "PASS"} { set v } else continue }]]
        lappend rows [list [dict get $r id] [dict get $r quantity] [::tuvk::datasheet::limit_cell [::tuvk::spec::limit_text $r] [dict get $r unit]] \
            [expr {$worst eq "" ? "-" : [::tuvk::datasheet::value $worst]}] \
            [expr {$worst eq "" ? "-" : "[dict get $worst corner] ([dict get $worst view])"}] \
            [expr {$worst eq "" ? "-" : [dict get $worst margin]}] "$pass of [llength $vs][expr {$errors ? ", $errors ERROR" : ""}]"]
    }
    ::tuvk::datasheet::md_table {row quantity "our limit" "worst value" "worst corner" "worst margin" "cells passing"} $rows
}

# The yield table from yield.tsv (percentages, Wilson 95 % interval, mean, sigma, Cpk).
proc ::tuvk::datasheet::yield_table {in} {
    set header {row view quantity limit N "pass %" "95 % interval" mean sigma Cpk source}
    set rows [lmap y [dict get $in yield] {
        set ci [expr {[dict get $y ci95_lo] eq "-" ? "-" : "[dict get $y ci95_lo]–[dict get $y ci95_hi] %"}]
        set pct [expr {[string match ERROR* [dict get $y note]] ? "**ERROR**" : [dict get $y pass_pct]}]
        list [dict get $y row] [dict get $y view] [dict get $y quantity] [::tuvk::datasheet::limit_cell [dict get $y limit] [dict get $y unit]] [dict get $y n] $pct $ci \
            [dict get $y mean] [dict get $y sigma] [dict get $y cpk] [dict get $y source]
    }]
    ::tuvk::datasheet::md_table $header $rows
}

# First line of a tool's version output matching a pattern, or "not found".
proc ::tuvk::datasheet::tool {pattern args} {
    if {[auto_execok [lindex $args 0]] eq ""} { return "not found" }
    catch {exec {*}$args < /dev/null 2>@1} text
    if {[regexp -line $pattern $text -> v]} { return $v }
    return "unknown"
}

# The process kit: CHANGELOG head, git commit when a checkout, and a fingerprint of the ngspice models.
proc ::tuvk::datasheet::pdk {} {
    set root [file join [::tuvk::pdk::root] ihp-sg13g2]
    set out "IHP-Open-PDK ihp-sg13g2 at $root"
    set log [file join $root CHANGELOG.md]
    if {[file isfile $log]} {
        set f [open $log]
        if {[regexp -line {^## (.*)$} [read $f] -> head]} { append out ", CHANGELOG head '$head'" }
        close $f
    }
    if {![catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} rev]} { append out ", git $rev" }
    set files [lsort [glob -directory [file join [::tuvk::pdk::ngspice_dir] models] *]]
    set sums [exec sha256sum {*}$files]
    append out ", models sha256 [string range [::sha2::sha256 -hex [regsub -all -line {\s+\S+$} $sums ""]] 0 15] (over [llength $files] files in libs.tech/ngspice/models)"
}

# The repository's revision and the paths that differ from it: dict rev, dirty (paths), where the
# datasheet's own outputs (datasheet.md and datasheet/ of the design folder) do not count: they are
# what is being written. rev "" outside a git checkout.
proc ::tuvk::datasheet::git {dir} {
    if {[catch {exec git -C $dir rev-parse HEAD 2>/dev/null} rev]} { return [dict create rev "" dirty {}] }
    set top [exec git -C $dir rev-parse --show-toplevel]
    set own [string range [file normalize $dir] [string length [file normalize $top]/] end]
    set dirty {}
    foreach l [split [exec git -C $dir status --porcelain --untracked-files=all] \n] {
        set path [string range $l 3 end]
        if {$path eq "" || $path eq "$own/datasheet.md" || [string match $own/datasheet/* $path]} continue
        lappend dirty $path
    }
    dict create rev $rev dirty $dirty
}

# The revision line of the provenance.
proc ::tuvk::datasheet::revision {g} {
    if {[dict get $g rev] eq ""} { return "not a git checkout" }
    set n [llength [dict get $g dirty]]
    expr {$n ? "[dict get $g rev] + uncommitted changes ($n paths: [join [lrange [dict get $g dirty] 0 4] {, }][expr {$n > 5 ? ", ..." : ""}])" : "[dict get $g rev] (clean)"}
}

# Provenance lines: revision, tools, process kit, seeds, dates and run times.
proc ::tuvk::datasheet::provenance {in t0} {
    set build [dict get $in build]
    set mc [lmap r [dict get $in decks] { if {[string match */chunk* [dict get $r deck]]} { dict get $r seed } else continue }]
    set y [dict get $in yieldrun]
    set main [dict get $in run seconds]
    set fmt {%Y-%m-%d %H:%M:%S UTC}
    list \
        "git revision: [::tuvk::datasheet::revision [dict get $in git]]" \
        "ngspice [::tuvk::datasheet::tool {ngspice-(\S+)} ngspice -v]; Magic [::tuvk::datasheet::tool {^(\d\S*)} magic -dnull -noconsole --version]; KLayout [::tuvk::datasheet::tool {KLayout (\S+)} klayout -v]; netgen [::tuvk::datasheet::tool {Netgen (\S+)} netgen -batch]; gnuplot [::tuvk::datasheet::tool {gnuplot (.*)$} gnuplot --version]" \
        "process kit: [::tuvk::datasheet::pdk]" \
        "main run: started [clock format [dict get $in start] -format $fmt -gmt 1], [llength [dict get $in decks]] decks, wall time $main s (decks written to verdicts.tsv); Monte Carlo deck seeds: [expr {$mc eq "" ? "none" : [join [lsort -unique -integer $mc] ,]}]" \
        "yield: [dict get $y runs] runs per bench and view ([dict get $y views]) at corner [dict get $y corner], base seed [dict get $y seed] (chunk k: seed+k; looped benches draw run r of chunk seed s with seed 1000*s+r), [dict get $y jobs] jobs, wall time [dict get $y seconds] s" \
        "datasheet written [clock format [clock seconds] -format $fmt -gmt 1] in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s by tuvk datasheet"
}

# The whole datasheet text.
proc ::tuvk::datasheet::markdown {in plots problems prov plotrel cmd} {
    set d [dict get $in d]
    set lines {}
    if {[dict get $in draft]} {
        lappend lines "**DRAFT: written from a tree with uncommitted changes ([llength [dict get $in git dirty]] paths); not a sign-off, its figures are not the committed design's.**" ""
    }
    lappend lines "# [dict get $d name] ([dict get $d top]) datasheet" ""
    set unmet [dict get $in unmet]
    if {$problems ne ""} {
        lappend lines "> **NOT SIGNED OFF.** This run did not pass everything:" ">"
        foreach p $problems { lappend lines "> - $p" }
    } elseif {[llength [::tuvk::design::views $d]] < 2} {
        lappend lines "> **NOT SIGNED OFF: schematic view only.** [dict get $d name] declares no other view (no layout: no DRC, LVS or extraction); every row it has passes in the schematic."
    } elseif {[dict size $unmet]} {
        lappend lines "> **NOT SIGNED OFF: [dict size $unmet] figure(s) of the brief not yet met** (unmet.tsv; every other row passes):" ">"
        foreach l [lrange [::tuvk::unmet::lines $d $unmet [concat [dict get $in verdicts] [dict get $in pvt]]] 1 end] { lappend lines "> - [string trim [string range $l 6 end]]" }
    } else {
        lappend lines "> Signed off by this run: every row PASSES at every corner and view, the yield ran without error and every plot has its data."
    }
    lappend lines "" "Generated by `$cmd` from this run's results; do not edit by hand." \
        "" "## Specification and verdicts" "" \
        "Values in the row's unit, `schematic / extracted` per corner (`n/r`: view not run); a step row (e.g. layout) is judged once. Margin: distance to the nearest bound, negative outside." \
        "" [::tuvk::datasheet::spec_table $in] ""
    foreach v [dict get $in verdicts] {
        if {[dict get $v verdict] eq "ERROR"} { lappend lines "- ERROR [dict get $v row] [dict get $v corner] [dict get $v view]: [dict get $v note]" }
    }
    if {[llength [dict get $in pvt]]} {
        set pc [lsort -unique [lmap v [dict get $in pvt] {dict get $v corner}]]
        lappend lines "" "## PVT corners" "" \
            "Every row at the [llength $pc] corners of set pvt (every process corner at both supply ends and both temperature ends, corners.tsv), [join [lsort -unique [lmap v [dict get $in pvt] {dict get $v view}]] { and }] view: the worst cell of each row (smallest margin) and how many cells pass." \
            "" [::tuvk::datasheet::pvt_table $in]
    }
    lappend lines "" "## Yield (Monte Carlo, process and mismatch)" "" \
        "Pass fraction per row with its 95 % Wilson interval; mean and sigma in the row's unit; Cpk one-sided for a min or max limit, the worse side for a range. Rows without Monte Carlo show their single value from the main run." \
        "" [::tuvk::datasheet::yield_table $in] "" "## Plots" ""
    foreach p $plots {
        lappend lines "### [dict get $p name]" ""
        if {[dict get $p problem] ne ""} {
            lappend lines "**No plot: [dict get $p problem]**" ""
        } else {
            lappend lines "!\[[dict get $p name]\]($plotrel/[dict get $p file])" "" [dict get $p caption] ""
        }
    }
    lappend lines "## Provenance" ""
    foreach l $prov { lappend lines "- $l" }
    join $lines \n
}

# Write a text file by rename, so a reader never sees half of it.
proc ::tuvk::datasheet::write {file text} {
    set tmp $file.tmp[pid]
    set f [open $tmp w]
    fconfigure $f -encoding utf-8
    puts $f $text
    close $f
    file rename -force $tmp $file
}

# tuvk datasheet: designs/<name>/datasheet.md and datasheet/*.png; exit 1 when not signed off, 2 on bad input.
proc ::tuvk::cmd::datasheet {args} {
    set o [::tuvk::options datasheet $args {
        {design.arg ""    "design folder, e.g. designs/refchan"}
        {out.arg    ""    "folder for datasheet.md and datasheet/ (default: the design folder)"}
        {build.arg  build "build root"}
        {pvt.arg    ""    "build root of the PVT run (tuvk run -set pvt) whose worst corners the sheet adds"}
        {draft            "write from a tree with uncommitted changes (the sheet says DRAFT in its first line)"}
    }]
    if {[dict get $o design] eq ""} { ::tuvk::fail "datasheet: -design designs/<name> is required" }
    set t0 [clock milliseconds]
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    set out [expr {[dict get $o out] ne "" ? [file normalize [dict get $o out]] : [dict get $d dir]}]
    set md [file join $out datasheet.md]
    set pdir [file join $out datasheet]
    set g [::tuvk::datasheet::git [dict get $d dir]]
    set dirty [expr {[dict get $g rev] eq "" || [llength [dict get $g dirty]] > 0}]
    if {$dirty && ![dict get $o draft] && $out eq [dict get $d dir]} {
        ::tuvk::fail "datasheet: [::tuvk::datasheet::revision $g]: a committed datasheet comes from a clean tree only (commit first, or -draft for a sheet marked DRAFT); [expr {[file exists $md] ? "$md left as it was" : "none written"}]"
    }
    set stale [file exists $md]
    file delete $md
    try {
        set in [dict merge [::tuvk::datasheet::inputs $d] [dict create git $g draft $dirty]]
        dict set in pvt [::tuvk::datasheet::pvt_verdicts $in [dict get $o pvt]]
        set tmp [file join [dict get $d build] datasheet.png.tmp]
        file delete -force $tmp
        file mkdir $tmp
        set plots [::tuvk::datasheet::plots $in $tmp]
        set problems [::tuvk::datasheet::problems $in $plots]
        set text [::tuvk::datasheet::markdown $in $plots $problems [::tuvk::datasheet::provenance $in $t0] datasheet \
            "tclsh kit/tuvk.tcl datasheet -design [dict get $o design]"]
    } trap {TUVK INPUT} {msg} {
        file delete -force $pdir
        ::tuvk::fail "datasheet: $msg; no datasheet written[expr {$stale ? ", the old $md removed" : ""}]"
    }
    file mkdir $out
    file delete -force $pdir
    file rename $tmp $pdir
    ::tuvk::datasheet::write $md $text
    set state [expr {$problems ne "" ? "NOT SIGNED OFF: [llength $problems] problem(s)" :
                     [llength [::tuvk::design::views $d]] < 2 ? "NOT SIGNED OFF: schematic view only (no layout)" :
                     [dict size [dict get $in unmet]] ? "NOT SIGNED OFF: [dict size [dict get $in unmet]] figure(s) of the brief not yet met (unmet.tsv)" : "signed off"}]
    puts "datasheet: $md ([llength [lmap p $plots { if {[dict get $p problem] eq ""} { set p } else continue }]] of [llength $plots] plots) $state"
    foreach p $problems { puts "  $p" }
    expr {$problems ne ""}
}

# The committed datasheet's tables as dicts: cells {row corner view} -> shown value (FAIL marks and
# bold stripped, ERROR kept; a step's cell has corner and view -), yield {lines}, draft (a DRAFT first
# line), clean (its revision line). views: the design's, in the order the cells show them.
proc ::tuvk::datasheet::read_committed {md views} {
    if {![file isfile $md]} { ::tuvk::fail "sheetcheck: no committed datasheet $md (run: make, then commit it)" }
    set f [open $md]
    fconfigure $f -encoding utf-8
    set lines [split [read $f] \n]
    close $f
    set out [dict create cells {} yield {} draft [string match *DRAFT* [lindex $lines 0]] \
        clean [expr {[lsearch -regexp $lines {^- git revision: [0-9a-f]+ \(clean\)$}] >= 0}]]
    set part ""
    set header {}
    foreach l $lines {
        if {[string match "## *" $l]} { set part $l; set header {}; continue }
        if {![string match "| *" $l] || [string match "|---*" $l]} continue
        set cells [lmap c [split [string range $l 2 end-2] |] {string trim $c}]
        if {$header eq ""} { set header $cells; continue }
        if {[string match "*Specification*" $part]} {
            foreach col $header cell $cells {
                if {$col in {row quantity brief "our limit" "worst margin" verdict} || $cell eq ""} continue
                set corner [expr {$col eq "step" ? "-" : $col}]
                foreach view [expr {$corner eq "-" ? {-} : $views}] piece [split $cell /] {
                    set shown [string trim [string map {** "" " FAIL" ""} $piece]]
                    if {$shown ni {n/r ""}} { dict set out cells [list [lindex $cells 0] $corner $view] $shown }
                }
            }
        } elseif {[string match "*Yield*" $part]} {
            dict lappend out yield $l
        }
    }
    return $out
}

# tuvk sheetcheck: the committed datasheet's figures against this run's: every cell that both have
# (row, corner, view) and every yield row must be the same, and the committed sheet must come from a
# clean tree. Exit 1 on any difference.
proc ::tuvk::cmd::sheetcheck {args} {
    set o [::tuvk::options sheetcheck $args {
        {design.arg ""    "design folder, e.g. designs/refchan"}
        {build.arg  build "build root of the fresh run"}
    }]
    if {[dict get $o design] eq ""} { ::tuvk::fail "sheetcheck: -design designs/<name> is required" }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    set md [file join [dict get $d dir] datasheet.md]
    set c [::tuvk::datasheet::read_committed $md [::tuvk::design::views $d]]
    set build [dict get $d build]
    set verdicts [::tuvk::table::need [file join $build verdicts.tsv] $::tuvk::verdict::columns run]
    set yield [::tuvk::table::need [file join $build yield.tsv] $::tuvk::yield::columns yield]
    set bad {}
    if {[dict get $c draft] || ![dict get $c clean]} { lappend bad "$md is a draft or was written from a tree with uncommitted changes" }
    set n 0
    foreach v $verdicts {
        set key [list [dict get $v row] [dict get $v corner] [expr {[dict get $v corner] eq "-" ? "-" : [dict get $v view]}]]
        set now [expr {[dict get $v verdict] eq "ERROR" ? "ERROR" : [dict get $v value]}]
        if {![dict exists $c cells $key]} { lappend bad "[join $key { }]: this run $now, the committed sheet has no such cell"; continue }
        incr n
        # a value the sheet shows in exponent form (5.698e+04) reads back from verdicts.tsv as 56980.0:
        # numbers compare in the verdict's own %.4g form
        set was [dict get $c cells $key]
        if {[string is double -strict $was] && [string is double -strict $now]} {
            set same [expr {[format %.4g $was] eq [format %.4g $now]}]
        } else {
            set same [expr {$was eq $now}]
        }
        if {!$same} { lappend bad "[join $key { }]: committed $was, this run $now" }
    }
    # the yield rows of the views this run's yield has (make test's runs the schematic view only)
    set fresh [lrange [split [::tuvk::datasheet::yield_table [dict create yield $yield]] \n] 2 end]
    set yviews [lsort -unique [lmap y $yield {dict get $y view}]]
    set held [lmap l [dict get $c yield] { if {[string trim [lindex [split $l |] 2]] in $yviews} { set l } else continue }]
    if {$fresh ne $held} {
        foreach a $held b $fresh { if {$a ne $b} { lappend bad "yield: committed '$a', this run '$b'" } }
    }
    foreach l [lrange $bad 0 19] { puts "sheetcheck: $l" }
    puts "sheetcheck: [dict get $d name]: $n cells and [llength $fresh] yield rows ([join $yviews {, }]) of $md against this run ($build): [expr {$bad eq "" ? "all agree" : "[llength $bad] difference(s)"}]"
    expr {$bad ne ""}
}
