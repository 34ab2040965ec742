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

tcltest::test pex-1 {pex wraps devcell with the schematic pins, values its R and C by the models and simulates (.op)} -body {
    lassign [::pt::step clean pex] rc out
    set head [lsearch -inline -regexp [split [::tuvk::phys::slurp [::pt::out clean pex devcell.spice]] \n] {^\.subckt}]
    list $rc [regexp {\.op check: PASS} $out] $head [regexp {value Xcsa/X2 extracted: 52\d\d(\.\d+)? ohm} $out] \
        [regexp {value Xcsa/X3 schematic: 3\d(\.\d+)? fF} $out] [string match "*not obtained*" $out]
} -result {0 1 {.subckt devcell inp out ina inb oa ob vdd vss} 1 1 0}

# The SiGe HBT as a primitive device (tests/cases/designs/hbtcell: one npn13G2 of two emitters from
# the process kit's Magic generator, in a second ptap ring): DRC clean with the guard ring, both
# LVS opinions match, and the extracted view keeps the device with its emitter count, emitter on
# its net, and the schematic's collector current at the .op check.
proc ::pt::hbt {tag cmd args} {
    set rc 0
    if {[catch {exec [info nameofexecutable] kit/tuvk.tcl $cmd -design tests/cases/designs/hbtcell \
                    -build [file join $::pt::build $tag] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
tcltest::test hbt-1 {npn13G2: layout, DRC with guard ring, LVS in KLayout and netgen, PEX with Nx} -body {
    set r {}
    foreach s {layout drc lvs pex} {
        lassign [::pt::hbt hbt $s] rc out
        lappend r $rc
        dict set o $s $out
    }
    set sp [::tuvk::phys::slurp [file join $::pt::build hbt hbtcell pex hbtcell.spice]]
    regexp {extracted: c ([0-9.]+) uA} [dict get $o pex] -> ie
    regexp {schematic: c ([0-9.]+) uA} [dict get $o pex] -> is
    list $r [regexp {PASS 0 error} [dict get $o drc]] [regexp {PASS XQ1: closed ptap ring on net vss} [dict get $o drc]] \
        [regexp {klayout: MATCH} [dict get $o lvs]] [regexp {netgen:  MATCH} [dict get $o lvs]] \
        [regexp -line {^X\S+ c b e vss npn13G2 Nx=2$} $sp] [expr {abs($ie / $is - 1) < 0.01}]
} -result {{0 0 0 0} 1 1 1 1 1 1}

tcltest::test hbt-2 {npn13G2: KLayout's LVS counts emitters (schematic Nx=3 against the 2 drawn)} -body {
    set copy [file join $::pt::build hbt-nx3 hbtcell]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy tests/cases/designs/hbtcell $copy
    set f [open [file join $copy hbtcell.spice]]; set t [read $f]; close $f
    set f [open [file join $copy hbtcell.spice] w]; puts -nonewline $f [string map {Nx=2 Nx=3} $t]; close $f
    set rc 0
    if {[catch {exec [info nameofexecutable] kit/tuvk.tcl lvs -design $copy -build [file join $::pt::build hbt] 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [regexp {klayout: MISMATCH} $out]
} -result {1 1}

# Sum of w*m per model over the X cards of an extracted netlist (Magic's raw one has no m).
proc ::pt::wsum {file} {
    set s [dict create]
    foreach c [lindex [::tuvk::red::cards $file] 1] {
        lassign $c kind - - model params
        if {$kind ne "X" || ![regexp {mos$} $model]} continue
        set p [dict create m 1]
        foreach kv $params { regexp {^([^=]+)=(.*)$} $kv -> k v; dict set p [string tolower $k] [::tuvk::spice::num $v] }
        if {![dict exists $s $model]} { dict set s $model 0.0 }
        dict set s $model [expr {[dict get $s $model] + [dict get $p w] * [dict get $p m]}]
    }
    lsort -stride 2 [dict map {k v} $s { format %.4g $v }]   ;# by model, whatever the card order
}

tcltest::test pex-2 {pex merges fingers: total W per model kept, fewer instances, no negative C} -body {
    set red [::pt::out clean pex devcell.spice]
    set raw [::pt::out clean pex raw devcell_flat.spice]
    set nred [llength [lsearch -all -regexp [split [::tuvk::phys::slurp $red] \n] {^X}]]
    set nraw [llength [lsearch -all -regexp [split [::tuvk::phys::slurp $raw] \n] {^X}]]
    set neg [lsearch -all -regexp [split [::tuvk::phys::slurp $red] \n] {^C\S* \S+ \S+ -}]
    list [expr {[::pt::wsum $red] eq [::pt::wsum $raw]}] [expr {$nred < $nraw}] [llength $neg]
} -result {1 1 0}

# Files of two build roots that differ, as "<file>" (a missing file counts as differing); KLayout's
# extracted netlist is compared without its first line (the date of the run).
proc ::pt::differ {rootA rootB files} {
    set out {}
    foreach f $files {
        set a [file join $rootA $f]; set b [file join $rootB $f]
        if {![file isfile $a] || ![file isfile $b]} { lappend out "$f (missing)"; continue }
        set ta [::pt::bytes $a]; set tb [::pt::bytes $b]
        if {[string match *_extracted.cir $f]} {
            set ta [join [lrange [split $ta \n] 1 end] \n]; set tb [join [lrange [split $tb \n] 1 end] \n]
        }
        if {$ta ne $tb} { lappend out $f }
    }
    return $out
}
proc ::pt::bytes {file} { set f [open $file rb]; set t [read $f]; close $f; return $t }

# Magic's own files repeat only where address randomisation can be turned off (kit/phys/common.tcl:
# extract); the kit's outputs must repeat everywhere.
proc ::pt::rawfiles {top} {
    if {![llength [::tuvk::phys::norandom]]} { return {} }
    list pex/raw/${top}_flat.spice pex/raw/${top}_flat_c.spice pex/raw/${top}_flat.ext pex/raw/${top}_flat.res.ext
}

# Two clean runs of layout, pex and lvs into build roots of different path lengths (as two clones
# would be) write the same GDS, extracted netlist and LVS netlists; no build path in the netlist.
tcltest::test determinism-1 {devcell: a second clean build root gives byte-identical GDS, extracted and LVS netlists} -body {
    set tag second-clean-root/of/another/length
    foreach s {layout pex lvs} {
        lassign [::pt::step $tag $s] rc out
        if {$rc} { return "$s failed: $out" }
    }
    set files [concat {layout/devcell.gds pex/devcell.spice lvs/devcell.cdl lvs/netgen/devcell_layout.spice
        lvs/klayout/devcell_extracted.cir} [::pt::rawfiles devcell] \
        [expr {[llength [::tuvk::phys::norandom]] ? "lvs/netgen/devcell_magic.spice" : ""}]]
    list [::pt::differ [::pt::out clean] [::pt::out $tag] $files] \
        [string first $::pt::build [::tuvk::phys::slurp [::pt::out $tag pex devcell.spice]]]
} -result {{} -1}

# refchan itself (issue 11: node names vdd.t27 against vdd.t72, elements in another order between
# two clean `make layout pex`): two clean layout + pex runs, byte-identical GDS and netlists.
proc ::pt::refchan {tag} {
    foreach s {layout pex} {
        if {[catch {exec [info nameofexecutable] kit/tuvk.tcl $s -design designs/refchan \
                -build [file join $::pt::build $tag] 2>@1} out]} { return "$s failed: $out" }
    }
    file join $::pt::build $tag refchan
}
tcltest::test determinism-2 {refchan: two clean layout + pex runs write byte-identical GDS and extracted netlists} -body {
    set a [::pt::refchan refchan-a]
    set b [::pt::refchan refchan-second/root]
    ::pt::differ $a $b [concat layout/refchan.gds pex/refchan.spice [::pt::rawfiles refchan]]
} -result {}

# The reduction's own canonical form, without Magic: refchan's raw extraction with every network
# node renumbered at random within its net and every card shuffled (what Magic does between runs
# under address randomisation) reduces to the same netlist, element for element.
tcltest::test reduce-3 {scrambled node numbers and card order reduce to the identical netlist} -body {
    set src [file join $::pt::build refchan-a refchan pex raw]
    set dst [file join $::pt::build scrambled]
    file mkdir $dst
    expr {srand(11)}
    set rc [split [regsub -all {\n\+} [::tuvk::phys::slurp [file join $src refchan_flat.spice]] " "] \n]
    set resext [::tuvk::phys::slurp [file join $src refchan_flat.res.ext]]
    # a random permutation of each net's t nodes and of its n nodes
    set bynet [dict create]
    foreach line $rc {
        foreach w [regexp -all -inline {\S+} $line] {
            if {[regexp {^(.*\.[tn])[0-9]+$} $w -> base] && ![dict exists $bynet $base $w]} { dict set bynet $base $w 1 }
        }
    }
    set map [dict create]
    dict for {base ns} $bynet {
        set ns [dict keys $ns]
        foreach n $ns m [lmap x [lsort -real -index 0 [lmap n $ns {list [expr {rand()}] $n}]] {lindex $x 1}] { dict set map $n $m }
    }
    set cards {}
    foreach line $rc {
        if {![regexp {^[XRC]} $line]} continue
        lappend cards [join [lmap w [regexp -all -inline {\S+} $line] {expr {[dict exists $map $w] ? [dict get $map $w] : $w}}]]
    }
    set cards [lmap x [lsort -real -index 0 [lmap c $cards {list [expr {rand()}] $c}]] {lindex $x 1}]
    set f [open [file join $dst refchan_flat.spice] w]
    puts $f [join [concat [lsearch -all -inline -regexp $rc {^\.subckt}] $cards {.ends}] \n]; close $f
    set f [open [file join $dst refchan_flat.res.ext] w]
    puts -nonewline $f [string map [concat {*}[lmap {n m} $map {list "\"$n\"" "\"$m\""}]] $resext]; close $f
    file copy -force [file join $src refchan_flat_c.spice] [file join $dst refchan_flat_c.spice]
    set r1 [::tuvk::red::reduce [file join $src refchan_flat.spice] [file join $src refchan_flat_c.spice] [file join $src refchan_flat.res.ext]]
    set r2 [::tuvk::red::reduce [file join $dst refchan_flat.spice] [file join $dst refchan_flat_c.spice] [file join $dst refchan_flat.res.ext]]
    set moved [expr {[::pt::bytes [file join $src refchan_flat.spice]] ne [::pt::bytes [file join $dst refchan_flat.spice]]}]
    list $moved [expr {[llength [lmap {n m} $map {if {$n eq $m} continue; set n}]] > 1000}] [expr {[dict get $r1 devs] eq [dict get $r2 devs]}] \
        [expr {[dict get $r1 res] eq [dict get $r2 res]}] [expr {[dict get $r1 caps] eq [dict get $r2 caps]}]
} -result {1 1 1 1 1}

# Write a made-up extraction (R+C netlist rc, C-only netlist c) under build/<tag> and reduce it.
proc ::pt::reduced {tag rc c} {
    set dir [file join $::pt::build $tag]
    file mkdir $dir
    foreach {name text} [list rc.spice $rc c.spice $c] {
        set f [open [file join $dir $name] w]; puts $f $text; close $f
    }
    ::tuvk::red::reduce [file join $dir rc.spice] [file join $dir c.spice] [file join $dir none.res.ext]
}

# A made-up extraction: two fingers on a gate line (port g, 10 ohm to n0, fingers 5 ohm off n0
# and off n1, n1 10 ohm beyond n0). With g held, Z = {15 10; 10 25}: Req = (15+25+2*10)/4 = 15,
# the tied fingers see 10 + (5 || 15) = 13.75, so 1.25 ohm goes in series.
tcltest::test reduce-1 {finger tie with series correction to the mean, exact elimination, C totals} -body {
    set r [::pt::reduced reduce1 [join {
        ".subckt t g d s\nX0 d.t0 g.t0 s.t0 s.t0 sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u"
        "X1 d.t1 g.t1 s.t1 s.t0 sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=1u"
        "R0 g g.n0 10\nR1 g.n0 g.t0 5\nR2 g.n0 g.n1 10\nR3 g.n1 g.t1 5\nR4 d d.t0 2\nR5 d d.t1 2\nR6 s s.t0 1\nR7 s s.t1 1\nC9 g s 9f\n.ends"
    } \n] ".subckt t g d s\nC0 g s 1f\nC1 g d 0.5f\nC2 d s 0.25f\n.ends"]
    lassign [lindex [dict get $r devs] 0] - model nodes params
    # resistance from g to the device's gate: the network between g and the tied node, then the correction
    set gate [lindex $nodes 1]
    set adj [dict create]
    foreach x [dict get $r res] { lassign $x a b v; ::tuvk::red::link adj $a $b [expr {1.0 / $v}] }
    set v [::tuvk::red::solve $adj {g} [dict create $gate 1.0]]
    set ctot 0.0; foreach c [dict get $r caps] { set ctot [expr {$ctot + [lindex $c 2]}] }
    list [llength [dict get $r devs]] [lsearch -inline $params m=*] [lsearch -inline $params ad=*] \
        [format %.4f [dict get $v $gate]] [format %.4g $ctot] [dict get $r stats corrections]
} -result {1 m=2 ad=2e-12 15.0000 1.75e-15 1}

# Rule 6 keeps a pin's name when it shorts a pin onto a node, and tells names from pieces by
# red::net: a finger tie <net>.t<k>.m is a piece of its net, never a name (else a pin 0.5 ohm from
# a tie was dropped and floated: refchan's vss). Two fingers 0.3 ohm from pin s keep pin s.
tcltest::test reduce-2 {a pin shorted onto a finger tie keeps the pin's name} -body {
    set r [::pt::reduced reduce2 [join {
        ".subckt t g d s\nX0 d.t0 g.t0 s.t0 s.t0 sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u"
        "X1 d.t1 g.t1 s.t1 s.t0 sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u"
        "R0 g g.t0 5\nR1 g g.t1 5\nR4 d d.t0 2\nR5 d d.t1 2\nR6 s s.t0 0.3\nR7 s s.t1 0.3\n.ends"
    } \n] ".subckt t g d s\nC0 g s 1f\n.ends"]
    lassign [lindex [dict get $r devs] 0] - model nodes params
    list [::tuvk::red::net [lindex $nodes 2]] [::tuvk::red::net vss.t37.m] [::tuvk::red::net in.n3]
} -result {s vss in}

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
