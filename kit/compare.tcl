# Two designs of one kind side by side from their runs in one build root (issue 16: a gm-C stage
# against a switched-capacitor one on the same benches): every spec row of the first, its verdict
# cells beside the second's cells of the row with the same id (same corner and view), and the
# per-run values of one Monte Carlo measure of both on one histogram. Writes <out>.md, <out>.png.
namespace eval ::tuvk::compare {
    variable optlist {
        {design.arg ""               "the design compared (its spec's rows, in its order)"}
        {with.arg   ""               "the design it is compared with"}
        {build.arg  build            "build root of both runs (tuvk run of each, same set)"}
        {hist.arg   mc_offset.offset "bench.measure: a Monte Carlo per-run measure both benches write"}
        {corner.arg mc               "the corner of that Monte Carlo"}
        {view.arg   schematic        "the view of that Monte Carlo"}
        {out.arg    ""               "output path without extension (default <build>/<design>/compare_<with>)"}
    }
}
namespace eval ::tuvk::cmd {}

# tuvk compare -design a -with b: the table and the histogram; 1 when a run's verdicts are missing.
proc ::tuvk::cmd::compare {args} {
    set o [::tuvk::options compare $args $::tuvk::compare::optlist]
    foreach k {design with} { if {[dict get $o $k] eq ""} { ::tuvk::fail "compare: -$k designs/<name> is required" } }
    if {![regexp {^(\w+)\.(\w+)$} [dict get $o hist] -> bench measure]} { ::tuvk::fail "compare: -hist '[dict get $o hist]' is not bench.measure" }
    set a [::tuvk::design::load [dict get $o design] [dict get $o build]]
    set b [::tuvk::design::load [dict get $o with] [dict get $o build]]
    set out [expr {[dict get $o out] ne "" ? [dict get $o out] : [file join [dict get $a build] compare_[dict get $b name]]}]
    file mkdir [file dirname $out]
    set spec [::tuvk::spec::load [file join [dict get $a dir] spec.tsv]]
    set unit [::tuvk::compare::unit $spec $bench $measure]
    set runs [lmap d [list $a $b] { ::tuvk::compare::perrun $d [dict get $o view] [dict get $o corner] $bench $measure $unit }]
    set lines [::tuvk::compare::page $a $b $spec [lmap d [list $a $b] {::tuvk::compare::cells $d}] [list [dict get $o design] [dict get $o with]]]
    lappend lines "" "!\[$measure per run\]([file tail $out].png)" "" \
        [::tuvk::compare::plot $out.png [file join [dict get $a build] compare_data] [list [dict get $a name] [dict get $b name]] $runs "$measure per run at [dict get $o corner], [dict get $o view] ($unit)"]
    set f [open $out.md w]
    fconfigure $f -encoding utf-8
    puts $f [join $lines \n]
    close $f
    puts "compare: [dict get $a name] against [dict get $b name]: $out.md, $out.png"
    return 0
}

# A run's verdict cells of a design: row -> {corner view} -> "value verdict".
proc ::tuvk::compare::cells {d} {
    set cells [dict create]
    foreach r [::tuvk::table::need [file join [dict get $d build] verdicts.tsv] $::tuvk::verdict::columns run] {
        dict set cells [dict get $r row] [list [dict get $r corner] [dict get $r view]] "[dict get $r value] [dict get $r verdict]"
    }
    return $cells
}

# The unit of the spec row that judges bench's measure (x_rms, x_sigma, ...): the histogram's unit.
proc ::tuvk::compare::unit {spec bench measure} {
    foreach r $spec {
        if {[dict get $r bench] eq $bench && [string match ${measure}_* [dict get $r measure]]} { return [dict get $r unit] }
    }
    ::tuvk::fail "compare: no row of the spec judges $bench's $measure"
}

# The per-run values (in unit) a Monte Carlo bench wrote at one corner and view, from every chunk.
proc ::tuvk::compare::perrun {d view corner bench measure unit} {
    set dir [file join [dict get $d build] $view $corner $bench]
    set files [glob -nocomplain -directory $dir -join chunk* measures.txt]
    if {$files eq ""} { ::tuvk::fail "compare: no Monte Carlo of $bench in $dir (run: tuvk run -design [dict get $d dir] -set test)" }
    set x {}
    foreach file [lsort -dictionary $files] {
        foreach l [split [::tuvk::phys::slurp $file] \n] {
            if {[lindex $l 0] eq $measure && [string is double -strict [lindex $l 1]]} { lappend x [::tuvk::units::from_si [lindex $l 1] $unit] }
        }
    }
    return $x
}

# The markdown page: one line per spec row of a, corner and view, a's cell beside b's (paths: the
# two design folders as the command was given them).
proc ::tuvk::compare::page {a b spec cells paths} {
    lassign $cells ca cb
    set na [dict get $a name]
    set nb [dict get $b name]
    set lines [list "# $na against $nb, row by row" "" \
        "Written by `tuvk compare -design [lindex $paths 0] -with [lindex $paths 1]` from the two runs' verdicts.tsv in one build root (run started: [::tuvk::compare::started $a] and [::tuvk::compare::started $b]). A cell is the value and its verdict against that design's own limit; `-` where a design has no such row or cell." "" \
        "| row | brief | limit ($na) | corner | view | $na | $nb | unit |" "|---|---|---|---|---|---|---|---|"]
    foreach r $spec {
        set id [dict get $r id]
        if {![dict exists $ca $id]} continue
        foreach key [dict keys [dict get $ca $id]] {
            set other [expr {[dict exists $cb $id $key] ? [dict get $cb $id $key] : "-"}]
            lappend lines "| $id | [dict get $r brief] | [::tuvk::spec::limit_text $r] | [lindex $key 0] | [lindex $key 1] | [dict get $ca $id $key] | $other | [dict get $r unit] |"
        }
    }
    return $lines
}

# When a design's run started (its run.tsv), for the page's header.
proc ::tuvk::compare::started {d} {
    set r [lindex [::tuvk::table::need [file join [dict get $d build] run.tsv] $::tuvk::core::run_columns run] 0]
    clock format [dict get $r started] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# Both designs' per-run values on one histogram (same bins; the values written under datadir, never
# beside the picture, which may lie in a design folder); returns the caption.
proc ::tuvk::compare::plot {png datadir names runs label} {
    set all [concat {*}$runs]
    set lo [tcl::mathfunc::min {*}$all]
    set hi [tcl::mathfunc::max {*}$all]
    set bin [expr {max(($hi - $lo) / 40.0, 1e-12)}]
    set dats [lmap n $names x $runs {
        file mkdir $datadir
        set file [file join $datadir [file tail [file rootname $png]]_$n.dat]
        set f [open $file w]
        puts $f [join $x \n]
        close $f
        set file
    }]
    set span [expr {$hi - $lo}]
    if {[catch {exec gnuplot -e "load '[file join $::tuvk::kitdir plots common.gp]'" -c [file join $::tuvk::kitdir plots hist2.gp] \
            $png $bin $label [expr {$lo - 0.05 * $span}] [expr {$hi + 0.05 * $span}] {*}[concat {*}[lmap n $names d $dats {list $d $n}]] 2>@1} msg]} {
        ::tuvk::fail "compare: gnuplot hist2.gp: [lindex [split $msg \n] end]"
    }
    join [lmap n $names x $runs {
        set m [expr {[::tcl::mathop::+ {*}$x] / [llength $x]}]
        format "%s: %d runs, mean %.4g, rms %.4g" $n [llength $x] $m [expr {sqrt([::tcl::mathop::+ {*}[lmap v $x {expr {$v * $v}}]] / [llength $x])}]
    }] "; "
}
