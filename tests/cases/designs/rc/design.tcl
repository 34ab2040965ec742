# rc: a plain RC low-pass (R = 1 kOhm, C = 1 pF) with analytical answers, for the kit's own tests.
top rcnet
pins {in out gnd}
netlist {rcnet.spice}
# operating point (kit/opcheck.tcl): the step starts at 0 V, so the output rests at 0 V
op_sane {
    v(out) {-1e-3 1e-3} "no DC current flows before the step"
}
