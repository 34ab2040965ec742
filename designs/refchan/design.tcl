# refchan: the reference timing-pixel channel (CSA + gm-C stage), kit/README.md: design folder.
top      refchan
pins     {in out vref ibias vdd vss}
netlist  {bias.spice csa.spice gmc.spice channel.spice}
ground   vss
# the CSA input device, enclosed by the guard ring (instance path in the layout)
guarded  {Xcsa/XM1}
# pex .op check: every pin held at a DC voltage (V); in floats to its self-bias through Rf
pex_bias {vdd 3.3 vss 0 vref 1.5}
# pex .op check: DC currents into pins (A): the 10 uA reference, else every bias is off
pex_isrc {ibias 10e-6}
views    {extracted pex/refchan.spice}
