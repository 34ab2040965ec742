# tuvk layout: draw the design with Magic from designs/<d>/layout/<cell>.tcl, finish the GDS
# with KLayout, report the bounding box (build/<d>/layout/measures.txt) and a PNG.
source [file join [file dirname [file normalize [info script]]] phys common.tcl]
namespace eval ::tuvk::cmd {}

# Entry point: tclsh kit/tuvk.tcl layout -design designs/<d> ?-build root? ?-patch {f.tcl f.py}?
proc ::tuvk::cmd::layout {args} {
    set d [::tuvk::phys::context layout $args]
    set top [dict get $d top]
    set out [file join [dict get $d build] layout]
    file delete -force $out
    file mkdir $out
    set tcl [lsearch -all -inline -glob [dict get $d patches] *.tcl]
    set py [lsearch -all -inline -glob [dict get $d patches] *.py]
    if {[llength $tcl] + [llength $py] != [llength [dict get $d patches]]} {
        ::tuvk::fail "layout: a patch is a Magic .tcl or a KLayout .py file"
    }
    set t1 [::tuvk::phys::magic 300 [file join $out magic.log] magic_run.tcl [dict create \
        TUVK_DESIGN_DIR [dict get $d dir] TUVK_NETLIST [dict get $d netlist] \
        TUVK_TOP $top TUVK_OUT $out TUVK_PATCH $tcl]]
    set t2 [::tuvk::phys::run 300 [file join $out gds_post.log] [list klayout -zz \
        -r [file join $::tuvk::phys::kit phys gds_post.py] \
        -rd src=[file join $out ${top}_magic.gds] -rd dst=[file join $out $top.gds] -rd top=$top \
        -rd measures=[file join $out measures.txt] -rd png=[file join $out $top.png] \
        -rd lyp=[file join [::tuvk::phys::pdk] libs.tech klayout tech sg13g2.lyp] -rd patches=$py]]
    puts [lindex [split [string trim [::tuvk::phys::slurp [file join $out gds_post.log]]] \n] end]
    puts [format "layout %s: %s.gds, %s.png (Magic %.1f s, KLayout %.1f s)" $top \
        [file join $out $top] [file join $out $top] $t1 $t2]
    return 0
}
