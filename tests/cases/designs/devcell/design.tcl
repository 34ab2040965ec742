# devcell: test design for the layout/DRC/LVS/PEX pipeline (kit/README.md: design folder).
top      devcell
pins     {inp out ina inb oa ob vdd vss}
netlist  {devcell.spice}
ground   vss
guarded  {Xcsa/X1}
# pex .op check: every pin held at a DC voltage (V)
pex_bias {vdd 3.3 vss 0 inp 1.0 out 1.5 ina 1.8 inb 1.8 oa 0.5 ob 0.5}
views    {extracted pex/devcell.spice}
