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
# the topology's hand model (kit/README.md: hand analysis), beside ngspice in `tuvk hand`
hand_model ../../topologies/cstia/hand.tcl
# What a physical operating point is (kit/opcheck.tcl): every op a figure comes from is checked,
# in every corner, view and Monte Carlo run. Windows hold the tt/ff/ss and sf/fs values of both
# views with room for mismatch, and exclude every diverged point seen so far (in = 2.2 V,
# vcas = -1e16 V, I(vdd) = 305 mA on one extracted Monte Carlo run).
op_sane {
    i(vdd)    {0.9e-3 1.8e-3} "channel current from vdd: M1 about 1 mA + follower, gm-C and references (1.25-1.35 mA over the corners)"
    v(in)     {0.5 0.85}      "the CSA input self-biases at M1's gate-source voltage through Rf (0.64-0.70 V over the corners)"
    v(vcas)   {1.0 2.2}       "cascode gate: the NMOS diode XMC at 10 uA (about 1.5 V at tt)"
    v(pbias)  {0.4 2.4}       "PMOS mirror gate: vdd less the unit source resistor's 0.6 V and a 1.5u/0.75u PMOS diode at 10 uA (0.76 V at ss, 1.24 V at tt, 1.72 V at ff; 0.69-0.80 V over 10 Monte Carlo runs at mcss)"
    v(csa_out) {0.5 0.9}      "CSA output: the follower brings n2 down to the input's DC level, Rf carries no DC current"
    v(ptat)   {1.8 2.95}      "PTAT core PMOS diode: vdd less its Vsg at about 0.8 uA (2.16 V at ss, 2.49 V at tt, 2.83 V at ff); the start-up XMsu leaves the core no zero-current solution, and a core off would sit near vdd (2.97-3.63 V)"
    v(out)    {1.0 2.0}       "the restorer holds out at vref = 1.5 V within the pair's offset (a few mV); a faulty pair (a systematic offset of 100 mV) is still a physical point and must come out as a FAIL of the offset row, not as an ERROR"
}
# where ngspice's operating-point search starts in every deck (bench nodes, V): in self-biases at
# M1's gate-source voltage (0.64-0.70 V over the corners), out sits at vref. Without it ngspice 45
# once accepted a diverged point (in = -4e16 V, ibias 0.08 V) on the extracted view at ff.
nodeset  {in 0.68 out 1.5}
# tuvk yield: rows re-run in every Monte Carlo run (cheap benches); every other row is taken from
# the main run at corner yield_typical in the same view. Jitter: 2-7 min per deck, too slow to repeat
# per run. CFD walk: 3-5 ps against its 100 ps limit at every corner and view (a linear channel's
# pulse shape does not depend on the charge), while its five 10-ps-step transients per run were 60 %
# of the yield's time in both views.
yield_rows    {current gain rise noise enc highpass undershoot psrr offset}
yield_typical tt
# tuvk datasheet: plots as name kind spec (kit/README.md: datasheet), data from this run at yield_typical
datasheet_plots {
    waveform wave   {walk wave_3e-15.txt "3 fC" gain wave_9e-15.txt "9 fC" gain wave_10e-15.txt "10 fC"}
    noise    noise  {noise onoise.txt}
    jitter   jitter {jitter {jit9 9e-15 jitter9} {jit3 3e-15 jitter3}}
    walk     walk   {walk walk_q.txt}
    ac       ac     {ac ac.txt f_hp}
    offset   hist   offset
    layout   layout {}
}
