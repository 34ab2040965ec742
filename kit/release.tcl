# tuvk release: a tag on a commit whose design is signed off, its committed datasheet the one that goes
# with it. Refused while the list of figures not yet met holds a row, from a tree with uncommitted
# changes, or when the committed datasheet is not signed off or disagrees with this build's run.
namespace eval ::tuvk::cmd {}

# tuvk release -design designs/<name> -version V: tag <name>-V; exit 1 with the reasons when refused.
proc ::tuvk::cmd::release {args} {
    set o [::tuvk::options release $args {
        {design.arg  ""    "design folder, e.g. designs/refchan"}
        {version.arg ""    "release name, e.g. 1.0 (the tag is <design>-<version>)"}
        {build.arg   build "build root of the run the committed datasheet must agree with (make)"}
    }]
    foreach k {design version} {
        if {[dict get $o $k] eq ""} { ::tuvk::fail "release: -$k is required" }
    }
    if {![regexp {^[0-9A-Za-z._-]+$} [dict get $o version]]} { ::tuvk::fail "release: version '[dict get $o version]' must be letters, digits, . _ -" }
    set d [::tuvk::design::load [dict get $o design] [dict get $o build]]
    set tag [dict get $d name]-[dict get $o version]
    set why {}
    set g [::tuvk::datasheet::git [dict get $d dir]]
    if {[dict get $g rev] eq ""} { ::tuvk::fail "release: [dict get $d dir] is not in a git checkout" }
    if {[llength [dict get $g dirty]]} { lappend why "uncommitted changes: [join [lrange [dict get $g dirty] 0 4] {, }]" }
    set unmet [::tuvk::unmet::load $d [::tuvk::spec::load [file join [dict get $d dir] spec.tsv]]]
    if {[dict size $unmet]} { lappend why "the list of figures not yet met holds [dict size $unmet] row(s): [join [dict keys $unmet] {, }] (unmet.tsv)" }
    set md [file join [dict get $d dir] datasheet.md]
    if {![file isfile $md]} {
        lappend why "no committed datasheet $md (run make, commit it)"
    } else {
        set f [open $md]; fconfigure $f -encoding utf-8; set text [read $f]; close $f
        if {[string match "*NOT SIGNED OFF*" $text] || [string match "*DRAFT*" [lindex [split $text \n] 0]]} { lappend why "$md is not signed off" }
        if {[::tuvk::cmd::sheetcheck -design [dict get $o design] -build [dict get $o build]]} { lappend why "$md disagrees with the run in [dict get $d build] (sheetcheck above)" }
    }
    if {![catch {exec git -C [dict get $d dir] rev-parse -q --verify refs/tags/$tag}]} { lappend why "tag $tag exists" }
    if {[llength $why]} {
        foreach w $why { puts "release: refused: $w" }
        return 1
    }
    exec git -C [dict get $d dir] tag -a $tag -m "[dict get $d name] [dict get $o version]: signed off, datasheet [file join [dict get $d name] datasheet.md] at [dict get $g rev]"
    puts "release: tagged $tag at [dict get $g rev] with its datasheet $md"
    return 0
}
