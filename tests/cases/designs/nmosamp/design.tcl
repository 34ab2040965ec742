# nmosamp: placeholder design for the kit's own tests (one sg13_hv_nmos common-source stage, rppd load).
top nmosamp
pins {vdd in out vss}
netlist {nmosamp.spice}
# extracted view: path under build/nmosamp/ (no extraction exists, so asking for it is an ERROR row)
views {extracted pex/nmosamp.spice}
# operating-point start written into every deck as .nodeset (tests/decks.test deck-nodeset-1)
nodeset {out 1.0}
