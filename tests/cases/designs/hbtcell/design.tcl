# hbtcell: test design for the layout/DRC/LVS/PEX pipeline with an npn13G2 (kit/README.md: design folder).
top      hbtcell
pins     {c b e vss}
netlist  {hbtcell.spice}
ground   vss
guarded  {XQ1}
# pex .op check: every pin held at a DC voltage (V)
pex_bias {c 1.0 b 0.75 e 0 vss 0}
views    {extracted pex/hbtcell.spice}
# operating point of the pex .op check (kit/opcheck.tcl): every pin is held, so the currents tell
op_sane {
    i(c) {1e-6 1e-3} "two emitters at Vbe 0.75 V, Vce 1 V: Is = 4.8e-17 A x Nx/4 (the model) gives Ic of about 0.1 mA"
}
