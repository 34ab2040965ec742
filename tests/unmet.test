# The one list of figures not yet met (kit/unmet.tcl): a listed FAIL is reported without failing, a
# listed row that passes fails the run (the list only shrinks), bad rows of unmet.tsv are one line.

# The rc design copied to build/tests/unmetcase/<name> with its spec: t50 (met) and t50tight (the
# brief asks 0.5 ns, the RC gives 0.69), and the given unmet.tsv rows (tab-separated fields).
proc ::tt::unmet_design {name rows} {
    set dir [file join $::tt::build unmetcase $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [::tt::design rc] $dir
    set f [open [file join $dir spec.tsv] w]
    fconfigure $f -encoding utf-8
    puts $f [join {id quantity cmp limit unit brief revised reason bench measure} \t]
    puts $f [join {t50 "50 % delay" range 0.68..0.71 ns "RC ln 2" no - step t50} \t]
    puts $f [join {t50tight "50 % delay, fast" max 0.5 ns "≤ 0.5 ns" no - step t50} \t]
    puts $f [join {t50rev "50 % delay, revised" max 1 ns "≤ 0.5 ns" yes "a reason" step t50} \t]
    close $f
    set f [open [file join $dir unmet.tsv] w]
    fconfigure $f -encoding utf-8
    puts $f "# figures not yet met\n[join {row brief corners reason} \t]"
    foreach r $rows { puts $f [join $r \t] }
    close $f
    return $dir
}

tcltest::test unmet-1 {a listed row's FAIL: reported, counted apart, no failure; tuvk unmet prints the list with the worst value, corner and view} -body {
    set dir [::tt::unmet_design listed {{t50tight "≤ 0.5 ns" tt,ff,ss "an RC cannot be faster than RC ln 2"}}]
    set r [::tt::tuvk run -design $dir -set test -rows t50,t50tight]
    set u [::tt::tuvk unmet -design $dir]
    list [dict get $r rc] [regexp {verdicts: 3 PASS, 0 FAIL, 0 ERROR, 3 FAIL listed as not yet met} [dict get $r out]] \
        [dict get $u rc] [regexp {unmet: listed: 1 figure\(s\) of the brief not yet met} [dict get $u out]] \
        [regexp {unmet:   t50tight: brief ≤ 0.5 ns not met at tt,ff,ss; worst 0.69\d* ns at tt schematic \(limit <=0.5\); an RC cannot} [dict get $u out]]
} -result {0 1 0 1 1}

tcltest::test unmet-2 {a listed row that now passes fails the run and tuvk unmet: remove it} -body {
    set dir [::tt::unmet_design gone {{t50 "RC ln 2" tt,ff,ss "listed once"}}]
    set r [::tt::tuvk run -design $dir -set test -rows t50]
    set u [::tt::tuvk unmet -design $dir]
    list [dict get $r rc] [regexp {row 't50' passes at every corner of its list that this run judged: remove it from .*unmet.tsv} [dict get $r out]] [dict get $u rc]
} -result {1 1 1}

tcltest::test unmet-3 {bad rows of unmet.tsv: one line naming the file and line} -body {
    set res {}
    foreach {rows why} {
        {{nope "x" tt "r"}}                  "(row 'nope'): no such row in spec.tsv"
        {{t50tight "0.5 ns" tt "r"}}         "brief '0.5 ns' is not the spec row's '≤ 0.5 ns'"
        {{t50rev "≤ 0.5 ns" tt "r"}}         "the spec row's limit is revised"
        {{t50tight "≤ 0.5 ns" "tt ff" "r"}}  "corners 'tt ff' must be a comma list"
        {{t50tight "≤ 0.5 ns" tt,hot "r"}}   "corner 'hot' is not in corners.tsv"
        {{t50tight "≤ 0.5 ns" tt "-"}}       "no reason"
    } {
        set dir [::tt::unmet_design bad $rows]
        set r [::tt::tuvk run -design $dir -set test -rows t50]
        lappend res [dict get $r rc] [string match "tuvk: */unmet.tsv line 3 *$why*" [dict get $r err]]
    }
    set res
} -result {2 1 2 1 2 1 2 1 2 1 2 1}

tcltest::test unmet-4 {tuvk release refuses while the list holds a row, and tags nothing} -body {
    set src [::tt::unmet_design rel {{t50tight "≤ 0.5 ns" tt "an RC cannot be faster than RC ln 2"}}]
    set root [file join $::tt::build relgit]
    file delete -force $root
    file mkdir $root
    file copy $src [file join $root rel]
    exec git -C $root init -q
    exec git -C $root -c user.name=t -c user.email=t@t add -A
    exec git -C $root -c user.name=t -c user.email=t@t commit -qm rel
    set r [::tt::tuvk release -design [file join $root rel] -version 1.0]
    list [dict get $r rc] [regexp {release: refused: the list of figures not yet met holds 1 row\(s\): t50tight} [dict get $r out]] \
        [exec git -C $root tag -l]
} -result {1 1 {}}

tcltest::test unmet-5 {a listed row holds only its corners: a FAIL elsewhere fails the run; corners the run did not judge are neither held against the list nor met} -body {
    set dir [::tt::unmet_design corners {{t50tight "≤ 0.5 ns" tt "an RC cannot be faster than RC ln 2"}}]
    set all [::tt::tuvk run -design $dir -set test -rows t50tight]
    set away [::tt::tuvk run -design $dir -corners ff,ss -rows t50tight]
    set u [::tt::tuvk unmet -design $dir]
    list [dict get $all rc] [regexp {verdicts: 0 PASS, 2 FAIL, 0 ERROR, 1 FAIL listed as not yet met} [dict get $all out]] \
        [dict get $away rc] [regexp {passes at every corner of its list} [dict get $away out]] \
        [dict get $u rc] [regexp {t50tight: brief ≤ 0.5 ns not met at tt; not judged at those corners in this run} [dict get $u out]]
} -result {1 1 1 0 0 1}
