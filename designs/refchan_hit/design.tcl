# refchan_hit: the channel from the sensor to a digital hit (issue 14): refchan (designs/refchan) and
# the discriminator disc (designs/disc), their netlist files by reference (kit/README.md: design
# folder). Benches instantiate it by its pins (the register's pins have no role in the pin map).
top      refchan_hit
pins     {in hit vref ibias idisc d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd vss}
netlist  {../refchan/bias.spice ../refchan/csa.spice ../refchan/gmc.spice ../refchan/channel.spice ../disc/bias.spice ../disc/cmp.spice ../disc/dac.spice ../disc/reg.spice ../disc/disc.spice hit.spice}
ground   vss
# refchan's CSA input device and the discriminator's input pair, each in its closed ptap ring
guarded  {Xch/Xcsa/XM1 Xd/Xcmp/XM1 Xd/Xcmp/XM2}
# pex .op check: the pins held at DC (V), the register transparent at code 28; in floats to its
# self-bias through Rf, the read lines q0..q5 float (released)
pex_bias {vdd 3.3 vss 0 vref 1.5 wr 3.3 rd 0 d0 0 d1 0 d2 3.3 d3 3.3 d4 3.3 d5 0}
# pex .op check: the two bias currents into ibias (refchan) and idisc (discriminator)
pex_isrc {ibias 10e-6 idisc 5e-6}
# No extracted view is declared: the layout is drawn and checked (make physical: DRC, guard rings, LVS,
# PEX and its .op), but the channel's benches on the extracted netlist (4900 parasitic R in the
# discriminator alone, a noisy 2 us transient per jitter deck) take about an hour a deck, out of this
# milestone's reach; the discriminator's own extracted view is signed off in designs/disc.
# where ngspice's operating-point search starts (bench nodes, V): refchan's own (its design.tcl)
nodeset  {in 0.68}
# What a physical operating point is (kit/opcheck.tcl): refchan's windows (its design.tcl gives
# the reasons) with the discriminator's current added, and the node between them.
op_sane {
    i(vdd)    {1.0e-3 2.6e-3} "refchan 1.25-1.35 mA and the discriminator 0.16-0.17 mA (up to 0.41 mA more while its input sits at the threshold)"
    v(in)     {0.5 0.85}      "refchan's CSA input self-biases at M1's gate-source voltage through Rf (0.64-0.70 V over the corners)"
    v(ana)    {1.0 2.0}       "refchan's output, the discriminator's input: refchan's restorer holds it at vref within the pair's offset (a few mV)"
}
# tuvk yield: the cheap current row re-run per Monte Carlo run; the others from the main run at tt
yield_rows    {current}
yield_typical tt
# tuvk datasheet: plots as name kind spec (kit/README.md: datasheet)
datasheet_plots {
    layout  layout {}
}
