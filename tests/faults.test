# tuvk faults: fault files are checked as data, and a plant that changes nothing is not caught.

tcltest::test faults-bad-1 {a fault file naming an unknown check stops the kit with one line naming the file} -body {
    set r [::tt::tuvk faults -design [::tt::design nmosamp] -faults tests/cases/faults/bad_check]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "*tests/cases/faults/bad_check/unknown_check.fault: unknown check 'eyeball'*" [dict get $r err]]
} -result {2 1 1}

tcltest::test faults-bad-2 {a fault file that is not a dict stops the kit with one line naming the file} -body {
    set r [::tt::tuvk faults -design [::tt::design nmosamp] -faults tests/cases/faults/bad_dict]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "*tests/cases/faults/bad_dict/unbalanced.fault: not a Tcl dict*" [dict get $r err]]
} -result {2 1 1}

tcltest::test faults-noop-1 {a plant that changes nothing is reported NOT caught (row still passes), exit 1} -body {
    set r [::tt::tuvk faults -design [::tt::design nmosamp] -faults tests/cases/faults/noop -jobs 1]
    set row [lindex [::tuvk::table::read [file join $::tt::build nmosamp faults.tsv] $::tuvk::faults::columns] 0]
    list [dict get $r rc] [dict get $row fault] [dict get $row caught] [string match "gain tt PASS *" [dict get $row fired]] \
        [regexp -line {^same_width\s+spec FAIL\s+gain tt PASS .*\s+no$} [dict get $r out]]
} -result {1 same_width no 1 1}

tcltest::test faults-copy-1 {a fault's design copy sits at the design's own path under src/, beside links to the rest of the tree, so design.tcl's references to another folder (fasttia: ../refchan/gmc.spice) resolve; no link to the build root that holds it} -body {
    set dir [file join $::tt::build faults-copy-1]
    file delete -force $dir
    set d [dict create dir designs/fasttia name fasttia]
    set copy [::tuvk::faults::copydir $d $dir]
    file mkdir [file dirname $copy]
    ::tuvk::faults::surround $d $dir $copy
    list [string range $copy [string length $dir] end] [file type [file join $dir src designs refchan]] \
        [file isfile [file join [file dirname $copy] refchan gmc.spice]] [file exists [file join $dir src build]]
} -result {/src/designs/fasttia link 1 0}

tcltest::test faults-bad-3 {a plant in a file outside the design folder (a linked sibling's) stops the kit with one line naming the fault file} -body {
    set r [::tt::tuvk faults -design [::tt::design nmosamp] -faults tests/cases/faults/bad_plant -jobs 1]
    list [dict get $r rc] [llength [split [dict get $r err] \n]] \
        [string match "*tests/cases/faults/bad_plant/outside.fault: plant file ../rc/rcnet.spice lies outside the design folder*" [dict get $r err]]
} -result {2 1 1}
