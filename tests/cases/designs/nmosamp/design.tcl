# nmosamp: placeholder design for the kit's own tests (one sg13_hv_nmos common-source stage, rppd load).
top nmosamp
pins {vdd in out vss}
netlist {nmosamp.spice}
# extracted view: path under build/nmosamp/ (no extraction exists, so asking for it is an ERROR row)
views {extracted pex/nmosamp.spice}
# operating-point start written into every deck as .nodeset (tests/decks.test deck-nodeset-1)
nodeset {out 1.0}
# operating point (kit/opcheck.tcl): M1 at 1 V gate pulls its rppd load (about 5 kOhm) well below vdd
op_sane {
    i(vdd)  {0.1e-3 0.7e-3} "about 0.4 mA: vdd less out over the 5 kOhm load"
    v(out)  {0.5 2.5}       "the load drops about 2 V at tt"
}
