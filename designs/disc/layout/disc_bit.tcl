# disc_bit: one latch of the trim register (subckt disc_bit), routed by disc_lib.tcl in one NMOS
# and one PMOS row. The nets every bit shares (wr, wrb, rd, rdb, vdd, vss) take the columns the
# register gives them, so the six bits stacked in disc_reg line them up; the bit's own port nets
# (d, q, b, bb) leave their local columns on metal4 for disc_reg to take to the block's columns.
namespace eval ::disc_bit {
    namespace path {::tuvk::lay ::disclay}
    begin disc_bit
    set res [rows {{n {XTN XIN XFN2 XFN1 XRN2 XRN1}} {p {XTP XIP XFP1 XFP2 XRP1 XRP2}}} -x0 1.0 \
        -cols $::disc_reg::shared -lx0 $::disc_reg::bitlx -exits {d q b bb}]
    variable bbox [dict get $res bbox]
    variable cols [dict get $res cols]
    variable exits [dict get $res exits]
    variable span [dict get $res span]
}
