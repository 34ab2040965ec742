# rc: a plain RC low-pass (R = 1 kOhm, C = 1 pF) with analytical answers, for the kit's own tests.
top rcnet
pins {in out gnd}
netlist {rcnet.spice}
