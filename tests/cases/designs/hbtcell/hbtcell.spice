* hbtcell: a small test block for the layout -> DRC -> LVS -> PEX pipeline with a SiGe HBT:
* one npn13G2 of two emitters (the generator's fixed emitter, Nx from the netlist).
.subckt hbtcell c b e vss
XQ1 c b e vss npn13G2 Nx=2
.ends
