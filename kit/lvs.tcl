# tuvk lvs: KLayout LVS (the process kit's run_lvs.py, strict top ports, flat: no black box
# of our own cells) of build/<d>/layout/<top>.gds against a netlist written from the schematic
# SPICE the benches simulate; netgen on Magic's `ext2spice lvs` output as second opinion.
# Both must match, sizes included.
source [file join [file dirname [file normalize [info script]]] phys common.tcl]
namespace eval ::tuvk::cmd {}
namespace eval ::tuvk::lvs {}

# Entry point: tclsh kit/tuvk.tcl lvs -design designs/<d> ?-build root?
proc ::tuvk::cmd::lvs {args} {
    set d [::tuvk::phys::context lvs $args]
    set top [dict get $d top]
    set lay [file join [dict get $d build] layout]
    set gds [file join $lay $top.gds]
    if {![file isfile $gds]} { ::tuvk::fail "lvs: $gds missing (run layout first)" }
    set out [file join [dict get $d build] lvs]
    file delete -force $out
    file mkdir $out
    set ckts [::tuvk::spice::parse [dict get $d netlist]]
    if {![dict exists $ckts $top]} { ::tuvk::fail "lvs: no .subckt $top in the netlist" }

    # KLayout: schematic written as the deck's reader expects (M/R/C cards), status from its log.
    set cdl [file join $out $top.cdl]
    ::tuvk::lvs::write_cdl $ckts $cdl
    set kdir [file join $out klayout]
    set t1 [::tuvk::phys::run 1800 [file join $out klayout.log] [list $::env(PYTHON_EXE) \
        [file join [::tuvk::phys::pdk] libs.tech klayout tech lvs run_lvs.py] --layout=$gds \
        --netlist=$cdl --topcell=$top --run_dir=$kdir --run_mode=flat]]
    lassign [::tuvk::lvs::klayout_status $kdir $top] kok kwhy

    # netgen: Magic's extraction of the saved cells vs the schematic SPICE itself.
    set ndir [file join $out netgen]
    set t2 [::tuvk::phys::extract 600 [file join $out magic.log] [file join $lay mag] $ndir [dict create \
        TUVK_TOP $top TUVK_MODE lvs TUVK_SPICE ${top}_magic.spice]]
    set dropped [::tuvk::lvs::drop_shorted [file join $ndir ${top}_magic.spice] [file join $ndir ${top}_layout.spice]]
    set sch [file join $ndir ${top}_schematic.spice]
    set f [open $sch w]; foreach n [dict get $d netlist] { puts $f [::tuvk::phys::slurp $n] }; close $f
    set t3 [::tuvk::phys::run 600 [file join $out netgen.log] [list netgen -batch lvs \
        "[file join $ndir ${top}_layout.spice] ${top}_flat" "$sch $top" \
        [file join [::tuvk::phys::pdk] libs.tech netgen ihp-sg13g2_setup.tcl] [file join $ndir netgen.out]]]
    lassign [::tuvk::lvs::netgen_status [file join $ndir netgen.out]] nok nwhy

    set lines [list "lvs $top: [expr {$kok && $nok ? "PASS" : "FAIL"}]" \
        [format "  klayout: %s (%s) %.1f s" [expr {$kok ? "MATCH" : "MISMATCH"}] $kwhy $t1] \
        [format "  netgen:  %s (%s) %.1f s + Magic extraction %.1f s; %d shorted dummy device(s) left out" \
            [expr {$nok ? "MATCH" : "MISMATCH"}] $nwhy $t3 $t2 $dropped]]
    set f [open [file join $out summary.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    ::tuvk::phys::measures [file join $out measures.txt] [list lvs_klayout $kok lvs_netgen $nok \
        lvs_seconds [format %.1f [expr {$t1 + $t2 + $t3}]]]
    return [expr {$kok && $nok ? 0 : 1}]
}

# Write the schematic for KLayout's reader: process-kit devices as M/R/C cards (the forms of the
# kit's xschem lvs_format), our own subckts kept as X calls so the hierarchy is the schematic's.
proc ::tuvk::lvs::write_cdl {ckts file} {
    set f [open $file w]
    puts $f "* written by tuvk lvs from the schematic SPICE"
    dict for {name c} $ckts {
        puts $f ".subckt $name [dict get $c pins]"
        dict for {inst i} [dict get $c insts] {
            set model [dict get $i model]
            set nodes [dict get $i nodes]
            set params [join [lmap {k v} [dict get $i params] {string cat $k = [format %.6g $v]}]]
            if {[dict exists $ckts $model]} {
                puts $f "$inst $nodes $model"
            } elseif {[regexp {^sg13_(lv|hv)_(rf)?(n|p)mos$} $model]} {
                puts $f "M$inst $nodes $model $params"
            } elseif {$model in {rppd rsil rhigh}} {
                puts $f "R$inst $nodes $model $params"
            } elseif {$model in {cap_cmim}} {
                puts $f "C$inst $nodes $model $params"
            } elseif {$model eq "npn13G2"} {
                # the deck's fixed emitter as the process kit's xschem symbol writes it (lvs_format
                # le=900e-9 we=70.0n), the count as Nx (KLayout's extractor counts emitter windows)
                puts $f "Q$inst $nodes $model le=900e-9 we=70.0n Nx=[expr {[dict exists $i params nx] ? int([dict get $i params nx]) : 1}]"
            } else {
                error "lvs: no LVS card for device model $model ($name/$inst)"
            }
        }
        puts $f ".ends $name"
    }
    close $f
}

# KLayout's verdict, read from the deck's own log (run_lvs.py exits 0 on a mismatch), plus a
# check that the extracted netlist holds devices only (no unexpanded subcircuit = black box).
proc ::tuvk::lvs::klayout_status {dir top} {
    set log [file join $dir $top.log]
    if {![file isfile $log]} { return [list 0 "no LVS log $log"] }
    set text [::tuvk::phys::slurp $log]
    if {[string match "*ERROR : Netlists don't match*" $text]} { return [list 0 "netlists don't match, see [file join $dir $top.lvsdb]"] }
    if {![string match "*Congratulations! Netlists match.*" $text]} { return [list 0 "no verdict in $log"] }
    set cir [::tuvk::phys::slurp [file join $dir ${top}_extracted.cir]]
    if {[regexp -line {^[Xx]\S*\s} $cir]} { return [list 0 "extracted netlist has subcircuit calls (black boxes)"] }
    return [list 1 "netlists match, pins and sizes"]
}

# Copy Magic's netlist without MOS devices whose four terminals are one net: the kit's KLayout
# deck ignores such tied-off dummies the same way, so both opinions see the same circuit; npn13g2
# cards lose their sizes (below). The copy
# is canonical: device cards sorted by their nets, model and sizes and renumbered, pins sorted
# (Magic's card order follows address-keyed hash tables; netgen reads either the same).
proc ::tuvk::lvs::drop_shorted {src dst} {
    set n 0
    set head {}; set devs {}; set tail {}
    foreach line [split [regsub -all {\n\+} [::tuvk::phys::slurp $src] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[regexp {^[Xx]} [lindex $w 0]]} {
            if {[regexp {^sg13_.*mos$} [lindex $w 5]] && [llength [lsort -unique [lrange $w 1 4]]] == 1} {
                incr n
                continue
            }
            # an npn13g2 card has one emitter's size, w and l swapped, whatever the emitter count
            # (Magic 8.3.629): netgen compares it without sizes, KLayout checks Nx, we and le
            if {[lindex $w 5] eq "npn13g2"} { set w [lrange $w 0 5] }
            lappend devs [join [lrange $w 1 end]]
        } elseif {[string tolower [lindex $w 0]] eq ".subckt"} {
            lappend head [join [concat [lrange $w 0 1] [lsort [lrange $w 2 end]]]]
        } elseif {[llength $devs]} {
            lappend tail $line
        } else {
            lappend head $line
        }
    }
    set k -1
    set out [concat $head [lmap d [lsort $devs] {string cat X [incr k] " " $d}] $tail]
    set f [open $dst w]; puts $f [join $out \n]; close $f
    return $n
}

# netgen's verdict: unique match, no property (size) errors, top pins matched.
proc ::tuvk::lvs::netgen_status {file} {
    if {![file isfile $file]} { return [list 0 "no netgen report $file"] }
    set text [::tuvk::phys::slurp $file]
    if {[string match "*Property errors were found*" $text]} { return [list 0 "property errors, see $file"] }
    if {[regexp -nocase {pin matching failed|failed pin matching} $text]} { return [list 0 "top pins differ, see $file"] }
    if {![string match "*Final result: Circuits match uniquely.*" $text]} { return [list 0 "netlists differ, see $file"] }
    return [list 1 "circuits match uniquely, no property errors"]
}
