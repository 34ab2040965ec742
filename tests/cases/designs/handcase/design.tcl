# handcase: a design whose hand bench echoes fixed numbers, for the tests of `tuvk hand` (tests/hand.test).
top handnet
pins {a b}
netlist {handnet.spice}
