# tuvk datasheet on a fixture run (tests/cases/datasheet): FAIL rows marked and the NOT SIGNED OFF banner;
# a missing input writes no datasheet and removes the old one.

# Copy the fixture run into build/tests/dsfix, its run.tsv started a minute before the tables were
# written as in a real run; returns out dir.
proc ::tt::ds_fixture {} {
    set build [file join $::tt::build dsfix]
    file delete -force $build
    file mkdir $build
    foreach f [glob -directory tests/cases/datasheet/run *] { file copy $f $build }
    ::tuvk::table::write [file join $build run.tsv] $::tuvk::core::run_columns \
        [list [dict create started [expr {[clock seconds] - 60}] seconds 50 decks 2]]
    foreach f {verdicts.tsv decks.tsv yield.tsv yield/run.tsv measures.tsv data.tsv} { file mtime [file join $build $f] [clock seconds] }
    set out [file join $::tt::build dsout]
    file delete -force $out
    file mkdir $out
    return $out
}

# The datasheet text, "" when none was written.
proc ::tt::ds_text {out} {
    set md [file join $out datasheet.md]
    if {![file isfile $md]} { return "" }
    set f [open $md]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

tcltest::test datasheet-1 {a run with FAIL rows: datasheet written with the failing cells marked, the banner, exit 1} -body {
    set out [::tt::ds_fixture]
    set r [::tt::tuvk datasheet -design tests/cases/datasheet/dsfix -out $out]
    set t [::tt::ds_text $out]
    list [dict get $r rc] [string match "*NOT SIGNED OFF*" [lsearch -inline [lrange [split $t \n] 0 5] >*]] \
        [string match "*| gain | charge gain | ≥ 4 mV/fC | >=4 mV/fC | 4.8 / 4.6 | 4.2 / **3.9 FAIL** | -0.1 | **FAIL** |*" $t] \
        [string match "*(revised: leaves room for the discriminator)*" $t] \
        [string match "*> - 2 verdict(s) FAIL*" $t] [string match "*> - plot noise: no data file onoise.txt of bench noise at tt (schematic) in this run's data.tsv*" $t] \
        [string match "*| gain | schematic | charge gain | >=4 mV/fC | 40 | 97.5 | 87.1–99.6 % | 4.8 | 0.1 | 2.67 |*" $t] \
        [string match "*git revision: *" $t] [glob -nocomplain -directory $out *.tmp*]
} -result {1 1 1 1 1 1 1 1 {}}

tcltest::test datasheet-2 {a missing input: one line, exit 2, the old datasheet and its plots removed} -body {
    set out [::tt::ds_fixture]
    file delete [file join $::tt::build dsfix yield.tsv]
    ::tuvk::datasheet::write [file join $out datasheet.md] "an old datasheet that looks complete"
    file mkdir [file join $out datasheet]
    set r [::tt::tuvk datasheet -design tests/cases/datasheet/dsfix -out $out]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "*no */dsfix/yield.tsv (run: tuvk yield); no datasheet written, the old */datasheet.md removed" [dict get $r err]] \
        [file exists [file join $out datasheet.md]] [file exists [file join $out datasheet]]
} -result {2 1 1 0 0}

tcltest::test datasheet-3 {a yield older than the main run is stale: no datasheet} -body {
    set out [::tt::ds_fixture]
    file mtime [file join $::tt::build dsfix yield.tsv] [expr {[clock seconds] - 3600}]
    set r [::tt::tuvk datasheet -design tests/cases/datasheet/dsfix -out $out]
    list [dict get $r rc] [string match "*yield.tsv is older than the main run*" [dict get $r err]] [file exists [file join $out datasheet.md]]
} -result {2 1 0}

# The dsfix design and the fixture run in a git repository of its own under build/tests/dsgit, committed.
proc ::tt::ds_repo {} {
    set root [file join $::tt::build dsgit]
    file delete -force $root
    file mkdir $root
    file copy tests/cases/datasheet/dsfix [file join $root dsfix]
    exec git -C $root init -q
    exec git -C $root -c user.name=t -c user.email=t@t add -A
    exec git -C $root -c user.name=t -c user.email=t@t commit -qm fixture
    ::tt::ds_fixture
    return [file join $root dsfix]
}

tcltest::test datasheet-4 {into the design folder: from a clean tree a sheet without DRAFT; from a dirty tree refused (one line, the sheet left as it was) unless -draft, which says DRAFT in its first line} -body {
    set dir [::tt::ds_repo]
    set clean [::tt::tuvk datasheet -design $dir]
    set ctext [::tt::ds_text $dir]
    set first [lindex [split $ctext \n] 0]
    set f [open [file join $dir spec.tsv] a]; puts $f "# an edit"; close $f
    set refused [::tt::tuvk datasheet -design $dir]
    set kept [lindex [split [::tt::ds_text $dir] \n] 0]
    set draft [::tt::tuvk datasheet -design $dir -draft]
    set t [::tt::ds_text $dir]
    list [dict get $clean rc] [string match "# dsfix*" $first] [string match "*(clean)*" $ctext] \
        [dict get $refused rc] [string match "tuvk: datasheet: * + uncommitted changes (1 paths: dsfix/spec.tsv): a committed datasheet comes from a clean tree only*left as it was" [dict get $refused err]] \
        [expr {$kept eq $first}] [dict get $draft rc] [string match "**DRAFT:*" [lindex [split $t \n] 0]]
} -result {1 1 1 2 1 1 1 1}

tcltest::test datasheet-5 {sheetcheck: a committed sheet from a clean tree agrees with its own run, and a figure that moved is named} -body {
    set dir [::tt::ds_repo]
    ::tt::tuvk datasheet -design $dir
    exec git -C [file dirname $dir] -c user.name=t -c user.email=t@t add -A
    exec git -C [file dirname $dir] -c user.name=t -c user.email=t@t commit -qm sheet
    set same [::tt::tuvk sheetcheck -design $dir]
    set vfile [file join $::tt::build dsfix verdicts.tsv]
    set f [open $vfile]; set text [read $f]; close $f
    set f [open $vfile w]; puts -nonewline $f [string map {"\t4.2\t" "\t4.3\t"} $text]; close $f
    set moved [::tt::tuvk sheetcheck -design $dir]
    list [dict get $same rc] [regexp {sheetcheck: dsfix: \d+ cells and 1 yield rows \(schematic\) of .* all agree} [dict get $same out]] \
        [dict get $moved rc] [regexp {sheetcheck: gain ss schematic: committed 4.2, this run 4.3} [dict get $moved out]]
} -result {0 1 1 1}

# The fixture's PVT run (tests/cases/datasheet/pvt) under build/tests/dspvt/dsfix, its run.tsv started
# `age` seconds from now (negative: before the main run of ::tt::ds_fixture, which starts 60 s ago).
proc ::tt::ds_pvt {age} {
    set root [file join $::tt::build dspvt]
    file delete -force $root
    file mkdir [file join $root dsfix]
    file copy tests/cases/datasheet/pvt/verdicts.tsv [file join $root dsfix]
    ::tuvk::table::write [file join $root dsfix run.tsv] $::tuvk::core::run_columns \
        [list [dict create started [expr {[clock seconds] + $age}] seconds 40 decks 6]]
    return $root
}

tcltest::test datasheet-6 {-pvt: each row's worst cell over the corners of set pvt (smallest margin; the run's Monte Carlo corners left out) with its corner and the cells passing; a PVT FAIL or ERROR is a reason not to sign off; a PVT run older than the main run is bad input} -body {
    set out [::tt::ds_fixture]
    set r [::tt::tuvk datasheet -design tests/cases/datasheet/dsfix -out $out -pvt [::tt::ds_pvt -30]]
    set t [::tt::ds_text $out]
    set old [::tt::tuvk datasheet -design tests/cases/datasheet/dsfix -out $out -pvt [::tt::ds_pvt -120]]
    list [dict get $r rc] [string match "*## PVT corners*3 corners of set pvt*" $t] \
        [string match "*| gain | charge gain | >=4 mV/fC | 4.1 | ss_lo_hot (schematic) | 0.1 | 3 of 3 |*" $t] \
        [string match "*| noise | output noise | <=0.9 mV | **0.95 FAIL** | ss_lo_hot (schematic) | -0.05 | 1 of 3, 1 ERROR |*" $t] \
        [string match "*> - PVT run: 1 verdict(s) FAIL*> - PVT run: 1 verdict(s) ERROR*" $t] \
        [dict get $old rc] [string match "*dspvt/dsfix/run.tsv: the PVT run is older than the main run*" [dict get $old err]]
} -result {1 1 1 1 1 2 1}

tcltest::test datasheet-7 {sheetcheck holds the yield rows of the views this run's yield has (make test: schematic only) against the committed sheet's, and names one that moved} -body {
    set dir [::tt::ds_repo]
    set yfile [file join $::tt::build dsfix yield.tsv]
    set f [open $yfile]; set text [read $f]; close $f
    set rows [split [string trimright $text \n] \n]
    # the committed sheet: a yield in both views (the fixture's schematic row and the same row extracted)
    set f [open $yfile w]; puts $f [join [concat $rows [list [string map {"\tschematic\t" "\textracted\t"} [lindex $rows 1]]]] \n]; close $f
    ::tt::tuvk datasheet -design $dir
    exec git -C [file dirname $dir] -c user.name=t -c user.email=t@t add -A
    exec git -C [file dirname $dir] -c user.name=t -c user.email=t@t commit -qm sheet
    # this run: the schematic view only
    set f [open $yfile w]; puts $f [join $rows \n]; close $f
    set same [::tt::tuvk sheetcheck -design $dir]
    set f [open $yfile w]; puts $f [join [list [lindex $rows 0] [string map {"\t4.8\t" "\t4.9\t"} [lindex $rows 1]]] \n]; close $f
    set moved [::tt::tuvk sheetcheck -design $dir]
    list [dict get $same rc] [regexp {1 yield rows \(schematic\) of .* all agree} [dict get $same out]] \
        [dict get $moved rc] [regexp {yield: committed '\| gain \| schematic .*4\.8 .*this run '\| gain \| schematic .*4\.9 } [dict get $moved out]]
} -result {0 1 1 1}
