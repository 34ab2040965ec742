# devcell: test design for the layout/DRC/LVS/PEX pipeline (kit/README.md: design folder).
top      devcell
pins     {inp out ina inb oa ob vdd vss}
netlist  {devcell.spice}
ground   vss
guarded  {Xcsa/X1}
# pex .op check: every pin held at a DC voltage (V)
pex_bias {vdd 3.3 vss 0 inp 1.0 out 1.5 ina 1.8 inb 1.8 oa 0.5 ob 0.5}
views    {extracted pex/devcell.spice}
# operating point of the pex .op check (kit/opcheck.tcl): every pin is held, so the currents tell
op_sane {
    i(vdd) {40e-6 200e-6} "the pair's two PMOS (4u/1u) at |Vgs| 1.5 V, about 45 uA each"
    i(out) {0.1e-3 0.8e-3} "the 10u/0.45u NMOS at 1 V on its gate (about 0.24 mA) and Rf's 0.5 V drop (0.1 mA)"
}
