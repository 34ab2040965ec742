# Inputs: units, the spec table, the corner list, and the one-line errors for bad input.

tcltest::test units-1 {a charge gain in SI (V/C) is scaled to mV/fC, a fraction to %} -body {
    list [::tuvk::units::from_si 4e12 mV/fC] [::tuvk::units::from_si 0.02 %] [::tuvk::units::known furlong]
} -result {4.0 2.0 0}

tcltest::test spec-refchan-1 {refchan has the brief's 13 rows (12 figures, jitter in two); every other row is one of ours (brief -)} -body {
    lmap r [::tuvk::spec::load designs/refchan/spec.tsv] { if {[dict get $r brief] eq "-"} continue; dict get $r id }
} -result {supply current gain rise noise jitter9 jitter3 walk highpass undershoot offset psrr area}

# Our limit must be the brief's figure while a row is not revised: derive it from the brief text.
proc ::tt::brief_bounds {r} {
    set brief [dict get $r brief]
    set nums [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $brief]
    if {[string match *±* $brief]} {
        lassign $nums a p
        return [list [expr {$a * (1 - $p / 100.0)}] [expr {$a * (1 + $p / 100.0)}]]
    }
    switch [dict get $r cmp] {
        min   { list [lindex $nums 0] "" }
        max   { list "" [lindex $nums 0] }
        range { lrange $nums 0 1 }
    }
}
tcltest::test spec-refchan-2 {no refchan row of the brief is revised: each limit equals the brief figure it prints beside it} -body {
    set bad {}
    foreach r [::tuvk::spec::load designs/refchan/spec.tsv] {
        if {[dict get $r brief] eq "-"} continue
        if {[dict get $r revised] eq "yes"} { lappend bad "[dict get $r id]: revised"; continue }
        foreach ours [::tuvk::spec::bounds $r] theirs [::tt::brief_bounds $r] {
            if {($ours eq "") != ($theirs eq "") || ($ours ne "" && abs($ours - $theirs) > 1e-9 * abs($theirs))} {
                lappend bad "[dict get $r id]: $ours vs $theirs"
            }
        }
    }
    set bad
} -result {}

tcltest::test corners-refchan-1 {refchan: test set is tt/ff/ss, main adds sf/fs, mc runs the mismatch sections at tt and both extremes} -body {
    set c [::tuvk::corners::load designs/refchan/corners.tsv]
    list [lmap x [::tuvk::corners::select $c test "" x] {dict get $x name}] \
         [lmap x [::tuvk::corners::select $c main "" x] {dict get $x name}] \
         [lmap x [::tuvk::corners::select $c mc "" x] {dict get $x mos}]
} -result {{tt ff ss} {tt ff ss sf fs} {mos_tt_mismatch mos_ff_mismatch mos_ss_mismatch}}

tcltest::test corners-refchan-2 {ff and ss are the worst-case supplies of the brief's 3.3 V ±10 %} -body {
    set c [::tuvk::corners::load designs/refchan/corners.tsv]
    lmap x [::tuvk::corners::select $c "" ff,ss x] {dict get $x vdd}
} -result {3.63 2.97}

tcltest::test corners-refchan-3 {refchan's PVT set: every process corner (with its R and C corners) at both supply ends and both temperature ends, each once} -body {
    set c [::tuvk::corners::load designs/refchan/corners.tsv]
    set named [dict create]
    foreach x [::tuvk::corners::select $c main "" x] { dict set named [dict get $x mos] [list [dict get $x res] [dict get $x cap]] }
    set seen [lsort [lmap x [::tuvk::corners::select $c pvt "" x] {
        if {[dict get $named [dict get $x mos]] ne [list [dict get $x res] [dict get $x cap]]} { return "[dict get $x name]: R/C not its process corner's" }
        list [dict get $x mos] [dict get $x vdd] [dict get $x temp]
    }]]
    set want [lsort [concat {*}[lmap m {mos_tt mos_ff mos_ss mos_sf mos_fs} { concat {*}[lmap v {2.97 3.63} { lmap t {-30 85} {list $m $v $t} }] }]]]
    expr {$seen eq $want}
} -result 1

# Each malformed spec file: exit 2, ONE line, naming the file and the bad row's line, saying what is wrong.
foreach {case words} {
    cmp "unknown comparison 'atmost'"  unit "missing unit"  unknownunit "unknown unit 'furlong'"
    limit "is not a number"  range "lo <= hi"  revised "without a reason"  fields "9 tab-separated fields"
    bench "has no file"  measure "does not declare measure 'nosuch'"
} {
    set file tests/cases/spec_bad_$case.tsv
    tcltest::test spec-bad-$case "malformed spec ($case) stops the kit with one line" -body {
        set r [::tt::tuvk check -design [::tt::design nmosamp] -spec $file]
        set err [dict get $r err]
        list [dict get $r rc] [llength [split $err \n]] [string match "*$file line [::tt::line_of $file bad\t]*" $err] \
             [string match *$words* $err]
    } -result {2 1 1 1}
}

foreach {case words} { section "'mos_xx' is not a section of cornerMOShv.lib" vdd "vdd '3.63V' is not a number" temp "temp '' is not a number" } {
    set file tests/cases/corners_bad_$case.tsv
    tcltest::test corners-bad-$case "malformed corner ($case) stops the kit with one line" -body {
        set r [::tt::tuvk check -design [::tt::design nmosamp] -cornerfile $file]
        set err [dict get $r err]
        list [dict get $r rc] [llength [split $err \n]] [string match "*$file line [::tt::line_of $file bad\t]*" $err] \
             [string match *$words* $err]
    } -result {2 1 1 1}
}

tcltest::test spec-rows-1 {a row whose bench does not exist yet can be left out with -rows} -body {
    dict get [::tt::tuvk check -design [::tt::design nmosamp] -spec tests/cases/spec_bad_bench.tsv -rows current] rc
} -result 0

tcltest::test stale-1 {bad input removes the last verdicts.tsv instead of leaving it looking current} -body {
    set v [file join $::tt::build nmosamp verdicts.tsv]
    file mkdir [file dirname $v]
    close [open $v w]
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -spec tests/cases/spec_bad_cmp.tsv]
    list [dict get $r rc] [file exists $v]
} -result {2 0}

tcltest::test tool-1 {ngspice missing from PATH: one line naming it} -setup {
    set bin [file join $::tt::build nobin]
    file mkdir $bin
} -body {
    set r [::tt::tuvk_env [list PATH=$bin] run -design [::tt::design rc] -set test]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] [string match *ngspice*PATH* [dict get $r err]]
} -result {2 1 1}

tcltest::test cli-1 {an unknown command is one line and a non-zero exit} -body {
    set r [::tt::tuvk frobnicate -design [::tt::design rc]]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] [string match *frobnicate* [dict get $r err]]
} -result {2 1 1}

tcltest::test cli-2 {an unknown option is one line} -body {
    set r [::tt::tuvk run -design [::tt::design rc] -colour red]
    list [dict get $r rc] [llength [split [dict get $r err] \n]]
} -result {2 1}

tcltest::test bench-bad-1 {a bench that writes its own .lib is refused, naming file and line} -body {
    catch {::tuvk::deck::parse tests/cases/bench_bad_lib.spice} msg opts
    list [dict get $opts -errorcode] [string match "*bench_bad_lib.spice line 3*" $msg]
} -result {{TUVK INPUT} 1}
