# tuvk datasheet on a fixture run (tests/cases/datasheet): FAIL rows marked and the NOT SIGNED OFF banner;
# a missing input writes no datasheet and removes the old one.

# Copy the fixture run into build/tests/dsfix, decks older than the tables as in a real run; returns out dir.
proc ::tt::ds_fixture {} {
    set build [file join $::tt::build dsfix]
    file delete -force $build
    file mkdir $build
    foreach f [glob -directory tests/cases/datasheet/run *] { file copy $f $build }
    foreach f {verdicts.tsv decks.tsv yield.tsv yield/run.tsv} { file mtime [file join $build $f] [clock seconds] }
    foreach deck {schematic/tt/gain schematic/tt/noise} {
        file mkdir [file join $build $deck]
        close [open [file join $build $deck deck.spice] w]
        file mtime [file join $build $deck deck.spice] [expr {[clock seconds] - 60}]
    }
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
    list [dict get $r rc] [string match "*NOT SIGNED OFF*" [lindex [split $t \n] 2]] \
        [string match "*| gain | charge gain | ≥ 4 mV/fC | >=4 mV/fC | 4.8 / 4.6 | 4.2 / **3.9 FAIL** | -0.1 | **FAIL** |*" $t] \
        [string match "*(revised: leaves room for the discriminator)*" $t] \
        [string match "*> - 2 verdict(s) FAIL*" $t] [string match "*> - plot noise: */dsfix/schematic/tt/noise/onoise.txt missing*" $t] \
        [string match "*| gain | charge gain | >=4 mV/fC | 40 | 97.5 | 87.1–99.6 % | 4.8 | 0.1 | 2.67 |*" $t] \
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
