# disc_bias: the bias (subckt disc_bias), routed by disc_lib.tcl: the NMOS reference diode and its
# mirror, then the PMOS diode and the mirror that sends the DAC's reference current.
namespace eval ::disc_bias {
    namespace path {::tuvk::lay ::disclay}
    begin disc_bias
    set pm [portmap disc Xbias]
    set cols [dict create]
    dict for {p n} $pm { dict set cols $p [dict get $::disclay::gcols $n] }
    set res [rows {{n {XMB0 XMB1}} {p {XPD XPR}}} -x0 1.0 -cols $cols -lx0 $::disclay::lx0]
    variable bbox [dict get $res bbox]
    variable span [dict get $res span]
}
