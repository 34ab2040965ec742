# Batch driver run inside Magic by `tuvk layout`: draws the design's top cell from
# designs/<d>/layout/<top>.tcl, applies optional fault patches, writes .mag and GDS.
# Inputs come from the environment (Magic's batch mode takes no script arguments).
set kitdir [file dirname [file normalize [info script]]]
source [file join $kitdir spice.tcl]
source [file join $kitdir magic_lib.tcl]

set ::tuvk::lay::layoutdir [file join $env(TUVK_DESIGN_DIR) layout]
set ::tuvk::lay::layoutdirs [list $::tuvk::lay::layoutdir]
foreach f $env(TUVK_NETLIST) {
    set dir [file normalize [file join $env(TUVK_DESIGN_DIR) [file dirname $f] layout]]
    if {$dir ni $::tuvk::lay::layoutdirs && [file isdirectory $dir]} { lappend ::tuvk::lay::layoutdirs $dir }
}
set ::tuvk::lay::ckts [::tuvk::spice::parse [lmap f $env(TUVK_NETLIST) {file join $env(TUVK_DESIGN_DIR) $f}]]
set top $env(TUVK_TOP)
file mkdir [file join $env(TUVK_OUT) mag]
cd [file join $env(TUVK_OUT) mag]
drc off
units microns

if {[catch {
    source [file join $::tuvk::lay::layoutdir $top.tcl]
    load $top
    # Inner nets of the top cell (not pins): where a child's connection point lies on each, for
    # `tuvk pex` to label on its flattened copy only (netlabels.txt: net layer x y, um), so the
    # extracted netlist keeps the schematic's names (csa_out ...). No label goes into the GDS.
    set f [open [file join $env(TUVK_OUT) netlabels.txt] w]
    set tsub [dict get $::tuvk::lay::ckts $top]
    set done [dict get $tsub pins]
    dict for {iname inst} [dict get $tsub insts] {
        if {![dict exists $::tuvk::lay::insts $iname]} continue
        set child [lindex [dict get $::tuvk::lay::insts $iname] 0]
        set model [dict get $inst model]
        if {![dict exists $::tuvk::lay::ckts $model]} continue
        foreach p [dict get $::tuvk::lay::ckts $model pins] n [dict get $inst nodes] {
            if {$n in $done || ![dict exists $::tuvk::lay::conns $child $p]} continue
            lassign [::tuvk::lay::at $iname $p] layer x y
            puts $f [list $n $layer [format %.3f $x] [format %.3f $y]]
            lappend done $n
        }
    }
    # Inner nets of a child (nets of its subckt that are no pin) where the child records a
    # connection point: labelled <inst>__<net>, which `tuvk pex` writes <inst>.<net>, the name a
    # bench's v(<inst>.<net>) reads in the schematic view (a dot would read as one of Magic's
    # network pieces <net>.n<k> in kit/phys/reduce.tcl).
    dict for {iname inst} [dict get $tsub insts] {
        if {![dict exists $::tuvk::lay::insts $iname]} continue
        set child [lindex [dict get $::tuvk::lay::insts $iname] 0]
        set model [dict get $inst model]
        if {![dict exists $::tuvk::lay::ckts $model] || ![dict exists $::tuvk::lay::conns $child]} continue
        set pins [dict get $::tuvk::lay::ckts $model pins]
        set nets [concat {*}[lmap {k i} [dict get $::tuvk::lay::ckts $model insts] {dict get $i nodes}]]
        dict for {c -} [dict get $::tuvk::lay::conns $child] {
            if {$c in $pins || $c ni $nets} continue
            lassign [::tuvk::lay::at $iname $c] layer x y
            puts $f [list ${iname}__$c $layer [format %.3f $x] [format %.3f $y]]
        }
    }
    close $f
    foreach patch $env(TUVK_PATCH) {
        set ::tuvk::lay::cell $top
        source $patch
        load $top
    }
    select top cell
    writeall force
    gds write [file join $env(TUVK_OUT) ${top}_magic.gds]
} err]} {
    puts stderr "TUVK-ERROR: $err\n$::errorInfo"
    quit -noprompt
}
puts "TUVK-OK"
quit -noprompt
