# handcase: a design whose hand bench echoes fixed numbers, for the tests of `tuvk hand` (tests/hand.test).
top handnet
pins {a b}
netlist {handnet.spice}
# the topology's hand model (kit/README.md: hand analysis), beside ngspice in `tuvk hand`
hand_model ../../../../topologies/cstia/hand.tcl
# operating point (kit/opcheck.tcl): the bench holds a at 1 V across the 1 kOhm to ground
op_sane {
    i(a) {0.9e-3 1.1e-3} "1 V across 1 kOhm"
}
