# Headroom: every MOS of the view's netlist at the bench's operating point, annotated as a designer
# marks a schematic. A bench asks for it with the control line `tuvk_headroom` after an `op`; the kit
# writes in its place, per device, the PSP model's own operating-point variables (in the NMOS sign
# convention for a PMOS as well: vds, vgs, ids > 0 in normal operation): vds, vdss (drain saturation
# voltage at this bias), vgs, vth (with back bias and DIBL), ids, and the margin vds - vdss, into
# headroom.txt (a data file of the run), and the measures headroom_min (the smallest margin, V),
# headroom_n (devices judged). A MOS whose drain and source are one net (a gate capacitor, a tied-off
# dummy; in the extracted view two nodes <net>.t<k> of one net) carries no signal current and is listed
# but not judged.
namespace eval ::tuvk::headroom {
    variable mos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos sg13_hv_rf_nmos sg13_hv_rf_pmos sg13_lv_rf_nmos sg13_lv_rf_pmos}
}

# MOS devices of the view: {path model judged} with path the instance path inside the top (a/b/c).
proc ::tuvk::headroom::devices {d netlist} {
    variable mos
    set ckts [::tuvk::spice::parse $netlist]
    set top [dict get $d top]
    if {![dict exists $ckts $top]} { ::tuvk::fail "headroom: no .subckt $top in [join $netlist {, }]" }
    lmap i [::tuvk::spice::flatten $ckts $top] {
        lassign $i path model nodes
        if {[string tolower $model] ni $mos} continue
        # the extracted view names a net's nodes <net>.t<k>: drain and source compared as nets
        list $path [string tolower $model] [expr {[::tuvk::red::net [lindex $nodes 0]] ne [::tuvk::red::net [lindex $nodes 2]]}]
    }
}

# The control lines that replace `tuvk_headroom` in a deck of this view, the bench's instance inst.
proc ::tuvk::headroom::lines {d netlist inst} {
    set out [list "* --- tuvk: headroom of every MOS (kit/headroom.tcl) ---" \
        {echo "# device model judged vds vdss vgs vth ids margin (V, A; NMOS sign convention)" > headroom.txt} \
        "let headroom_min = 1e9" "let headroom_n = 0"]
    foreach dev [::tuvk::headroom::devices $d $netlist] {
        lassign $dev path model judged
        set el "@n.$inst.[string tolower [string map {/ .} $path]].n$model"
        lappend out "unlet hr_vds hr_vdss hr_vgs hr_vth hr_ids hr_m"
        foreach v {vds vdss vgs vth ids} { lappend out "let hr_$v = ${el}\[$v\]" }
        lappend out "let hr_m = hr_vds - hr_vdss" \
            "echo \"$path $model $judged \$&hr_vds \$&hr_vdss \$&hr_vgs \$&hr_vth \$&hr_ids \$&hr_m\" >> headroom.txt"
        if {$judged} {
            lappend out "let headroom_n = headroom_n + 1" "if hr_m < headroom_min" "let headroom_min = hr_m" "end"
        }
    }
    return $out
}

# The bench body with its `tuvk_headroom` lines written out for this deck's view.
proc ::tuvk::headroom::expand {deck body} {
    if {[lsearch -exact [lmap l $body {string trim $l}] tuvk_headroom] < 0} { return $body }
    set d [dict get $deck design]
    set inst [dict get [::tuvk::opcheck::instance $d [dict get $deck bench]] name]
    set lines [::tuvk::headroom::lines $d [dict get $deck netlist] $inst]
    concat {*}[lmap l $body { expr {[string trim $l] eq "tuvk_headroom" ? $lines : [list $l]} }]
}

# What is wrong with a deck's headroom.txt ("" if nothing or no such file): a device whose operating
# point could not be read (no such instance in this view, or no such variable in its model).
proc ::tuvk::headroom::problem {dir} {
    set file [file join $dir headroom.txt]
    if {![file isfile $file]} { return "" }
    set f [open $file]
    set lines [split [string trim [read $f]] \n]
    close $f
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != 9 || [lsearch -not -all [lmap x [lrange $l 3 end] {string is double -strict $x}] 1] ne ""} {
            return "headroom: the operating point of [lindex $l 0] could not be read ('$l')"
        }
    }
    return ""
}
