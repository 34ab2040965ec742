# Layout pipeline tests: tclsh tests/phys/run.tcl (from the repository root). Draws the test
# design tests/cases/designs/devcell, runs drc, lvs and pex on it, and checks that the guard-ring
# rule, DRC and LVS catch the layout patches under tests/cases/guard_ring and
# tests/cases/faults/devcell. Ends with "tuvk-tests: N passed, N failed" like tests/run.tcl.
package require tcltest
namespace eval ::pt {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build phys-tests]
    variable design tests/cases/designs/devcell
}
cd $::pt::root
source [file join $::pt::root kit tuvk.tcl]
::tuvk::load_kit
file mkdir $::pt::build
::tcltest::configure -verbose {start pass error} {*}$argv

# Run one kit step on devcell under build/phys-tests/<tag>; returns {rc output}.
proc ::pt::step {tag cmd args} {
    set rc 0
    if {[catch {exec [info nameofexecutable] kit/tuvk.tcl $cmd -design $::pt::design \
                    -build [file join $::pt::build $tag] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $rc $out
}

# A file of the devcell build under tag.
proc ::pt::out {tag args} { file join $::pt::build $tag devcell {*}$args }

tcltest::test spice-1 {SPICE numbers, .param expressions and flattening} -body {
    set c [::tuvk::spice::parse [list $::pt::design/devcell.spice]]
    list [::tuvk::spice::num 0.45u] [::tuvk::spice::value {{w*2}} {w 2e-6}] \
        [lmap i [::tuvk::spice::flatten $c devcell] {lrange $i 0 2}]
} -result {4.5e-7 4e-6 {{Xcsa/X1 sg13_hv_nmos {out inp vss vss}} {Xcsa/X2 rppd {inp out vss}} {Xcsa/X3 cap_cmim {inp out}} {Xpair/X1 sg13_hv_pmos {oa ina vdd vdd}} {Xpair/X2 sg13_hv_pmos {ob inb vdd vdd}}}}

tcltest::test layout-1 {layout draws devcell: GDS with EXTBlock, PNG, bounding box in SI} -body {
    lassign [::pt::step clean layout] rc out
    set m [::tuvk::measure::read [::pt::out clean layout measures.txt]]
    list $rc [file exists [::pt::out clean layout devcell.png]] [expr {[dict get $m bbox_side] < 150e-6}] \
        [string match "*EXTBlock on 1 rppd*" $out]
} -result {0 1 1 1}

tcltest::test drc-1 {the full KLayout deck finds 0 errors and the guard ring passes} -body {
    lassign [::pt::step clean drc] rc out
    list $rc [regexp {PASS 0 error} $out] [regexp {guard ring: PASS} $out]
} -result {0 1 1}

tcltest::test lvs-1 {KLayout and netgen both match devcell, dummies left out} -body {
    lassign [::pt::step clean lvs] rc out
    list $rc [regexp {klayout: MATCH} $out] [regexp {netgen:  MATCH} $out]
} -result {0 1 1}

tcltest::test pex-1 {pex wraps devcell with the schematic pins and simulates (.op)} -body {
    lassign [::pt::step clean pex] rc out
    set head [lsearch -inline -regexp [split [::tuvk::phys::slurp [::pt::out clean pex devcell.spice]] \n] {^\.subckt}]
    list $rc [regexp {\.op check: PASS} $out] $head
} -result {0 1 {.subckt devcell inp out ina inb oa ob vdd vss}}

# A patched copy: layout with the patch, then the step that must catch it.
proc ::pt::planted {tag patch cmd} {
    lassign [::pt::step $tag layout -patch $patch] rc out
    if {$rc} { return "layout failed: $out" }
    ::pt::step $tag $cmd
}

tcltest::test guard-1 {guard-ring rule fails when the ring is deleted} -body {
    lassign [::pt::planted ring_deleted tests/cases/guard_ring/deleted.tcl drc] rc out
    list $rc [regexp {FAIL Xcsa/X1: no closed ptap ring} $out]
} -result {1 1}

tcltest::test guard-2 {guard-ring rule fails when the ring is broken} -body {
    lassign [::pt::planted ring_broken tests/cases/guard_ring/broken.tcl drc] rc out
    list $rc [regexp {FAIL Xcsa/X1: no closed ptap ring} $out]
} -result {1 1}

tcltest::test guard-3 {guard-ring rule fails when the enclosing ring is not on the named ground} -body {
    set r [::pt::out clean drc ring_vdd.txt]
    exec klayout -b -r kit/rules/guard_ring.py -rd gds=[::pt::out clean layout devcell.gds] -rd top=devcell \
        -rd guarded=Xcsa/X1 -rd ground=vdd -rd report=$r
    string match "FAIL Xcsa/X1: enclosing ptap ring is not connected to vdd*" [::tuvk::phys::slurp $r]
} -result 1

tcltest::test fault-short {CSA output shorted to its input: LVS mismatch} -body {
    lassign [::pt::planted short tests/cases/faults/devcell/short_out_inp.tcl lvs] rc out
    list $rc [regexp {klayout: MISMATCH} $out]
} -result {1 1}

tcltest::test fault-open {output net cut: LVS mismatch} -body {
    lassign [::pt::planted open tests/cases/faults/devcell/open_out.tcl lvs] rc out
    list $rc [regexp {klayout: MISMATCH} $out]
} -result {1 1}

tcltest::test fault-spacing {metal2 stub moved too close (KLayout patch): the deck flags M2.b} -body {
    lassign [::pt::planted spacing tests/cases/faults/devcell/spacing_m2.py drc] rc out
    list $rc [regexp -line {^  M2\.b [0-9]+$} $out]
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "tuvk-tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
