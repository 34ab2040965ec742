# Batch driver run inside Magic by `tuvk layout`: draws the design's top cell from
# designs/<d>/layout/<top>.tcl, applies optional fault patches, writes .mag and GDS.
# Inputs come from the environment (Magic's batch mode takes no script arguments).
set kitdir [file dirname [file normalize [info script]]]
source [file join $kitdir spice.tcl]
source [file join $kitdir magic_lib.tcl]

set ::tuvk::lay::layoutdir [file join $env(TUVK_DESIGN_DIR) layout]
set ::tuvk::lay::ckts [::tuvk::spice::parse [lmap f $env(TUVK_NETLIST) {file join $env(TUVK_DESIGN_DIR) $f}]]
set top $env(TUVK_TOP)
file mkdir [file join $env(TUVK_OUT) mag]
cd [file join $env(TUVK_OUT) mag]
drc off
units microns

if {[catch {
    source [file join $::tuvk::lay::layoutdir $top.tcl]
    load $top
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
