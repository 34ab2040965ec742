# Headroom (kit/headroom.tcl): every MOS of the view at the operating point, its margin vds - vdss as
# the model reports it; the smallest margin is the row's measure.

tcltest::test headroom-1 {nmosamp: one MOS listed and judged, the margin the model's vds - vdss, the row its minimum} -body {
    set r [::tt::tuvk run -design [::tt::design nmosamp] -views schematic -spec tests/cases/spec_headroom.tsv -corners tt]
    set dir [file join $::tt::build nmosamp schematic tt headroom]
    set f [open [file join $dir headroom.txt]]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set m [::tuvk::measure::read [file join $dir measures.txt]]
    lassign [dict get $m check] vds vdss
    set v [::tt::verdict nmosamp headroom tt]
    list [dict get $r rc] [llength $lines] [lrange [lindex $lines 0] 0 2] [dict get $m headroom_n] \
        [expr {abs([dict get $m headroom_min] - ($vds - $vdss)) < 1e-5}] [expr {abs([dict get $v value] - ($vds - $vdss)) < 1e-3}]
} -result {0 1 {XM1 sg13_hv_nmos 1} 1 1 1}

tcltest::test headroom-2 {a MOS whose drain and source are one net is listed, not judged, also under extracted node names} -body {
    set d [dict create top t]
    set f [open [file join $::tt::build hr.spice] w]
    puts $f ".subckt t a b vdd\nX1 a b vdd vdd sg13_hv_pmos w=1u l=1u\nX2 vdd.t3 b vdd.t7 vdd sg13_hv_pmos w=1u l=1u\nX3 a b a.t2 vdd sg13_hv_nmos w=1u l=1u\n.ends"
    close $f
    ::tuvk::headroom::devices $d [list [file join $::tt::build hr.spice]]
} -result {{X1 sg13_hv_pmos 1} {X2 sg13_hv_pmos 0} {X3 sg13_hv_nmos 0}}
