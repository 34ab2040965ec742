# fasttia: the fast-TIA reference channel (issue 15): refchan's bias block, a SiGe-HBT fast TIA
# (tau near the sensor's 1.2 ns collection time, seed 000 sec. 4.2) and refchan's gm-C stage.
top      fasttia
pins     {in out vref ibias vdd vss}
# refchan's bias block and gm-C stage by reference (the same files, not copies)
netlist  {../refchan/bias.spice tia.spice ../refchan/gmc.spice channel.spice}
ground   vss
# the TIA's input device, enclosed by a guard ring round its own (instance path in the layout)
guarded  {Xtia/XQ1}
# pex .op check: every pin held at a DC voltage (V); in floats to its self-bias through Rf
pex_bias {vdd 3.3 vss 0 vref 1.5}
# pex .op check: DC currents into pins (A): the 10 uA reference, else every bias is off
pex_isrc {ibias 10e-6}
views    {extracted pex/fasttia.spice}
# our own benches first (the hand bench probes this topology's devices), then refchan's by role
benches  {benches ../../designs/refchan/benches}
hand_model ../../topologies/fasttia/hand.tcl
# What a physical operating point is (kit/opcheck.tcl): windows hold tt/ff/ss and 40 mismatch runs at
# mc/mcff/mcss (schematic, issue 15 milestone) with room for the extracted view and sf/fs; the HBT has
# no headroom row (kit/headroom.tcl judges MOS only), so its collector n1 has its own window here.
op_sane {
    i(vdd)     {1.0e-3 1.5e-3} "channel current from vdd: XQ1 0.9 mA (90 units of the pbias mirror) + follower 0.1 mA + gm-C stage 0.2 mA + references (1.21-1.25 mA over tt/ff/ss and mismatch)"
    v(in)      {0.6 0.95}      "the TIA input self-biases at XQ1's Vbe plus its base current in Rf (1.5 uA x 12 kOhm = 18 mV): 0.74 V at ss (85 C) to 0.84 V at ff (-30 C)"
    v(csa_out) {0.65 0.95}     "TIA output: the input's DC level plus Ib Rf (0.78-0.84 V over the corners)"
    v(xtia.n1) {0.45 1.2}      "XQ1's collector = vcas less the cascode XM2's Vgs (0.59-0.70 V): above 0.45 V its base-collector junction stays forward by less than 0.4 V at ff (no saturation), below 1.2 V far from the model's vce_max 1.6 V"
    v(xtia.n2) {1.3 2.1}       "the gain node: csa_out plus the follower XM4's Vgs (1.59-1.63 V); the load XM3 needs it below vdd less 0.6 V (XR3) less its Vdsat (about 1.9 V at ss)"
    v(vcas)    {1.0 2.2}       "cascode gate: refchan's NMOS diode XMC at 10 uA (1.40-1.64 V)"
    v(pbias)   {0.4 2.4}       "PMOS mirror gate of refchan_bias: vdd less the unit's 0.6 V and a 1.5u/0.75u PMOS diode at 10 uA (0.76 V at ss, 1.24 V at tt, 1.72 V at ff)"
    v(ptat)    {1.8 2.95}      "refchan_bias's PTAT core PMOS diode (2.15 V at ss, 2.49 V at tt, 2.83 V at ff); a core off would sit near vdd"
    v(out)     {1.0 2.0}       "the restorer holds out at vref = 1.5 V within the pair's offset (a few mV); a faulty pair must come out as a FAIL of the offset row, not as an ERROR"
}
# where ngspice's operating-point search starts: in at XQ1's Vbe (0.74-0.84 V), out at vref
nodeset  {in 0.79 out 1.5}
# tuvk yield: the cheap rows per Monte Carlo run; jitter (3-8 min per deck) and CFD walk (4 ps against 100) from the main run
yield_rows    {current gain rise noise enc highpass undershoot psrr offset}
yield_typical tt
# tuvk datasheet: refchan's plots
datasheet_plots {
    waveform wave   {walk wave_3e-15.txt "3 fC" gain wave_9e-15.txt "9 fC" gain wave_10e-15.txt "10 fC"}
    noise    noise  {noise onoise.txt}
    jitter   jitter {jitter {jit9 9e-15 jitter9} {jit3 3e-15 jitter3}}
    walk     walk   {walk walk_q.txt}
    ac       ac     {ac ac.txt f_hp}
    offset   hist   offset
    layout   layout {}
}
