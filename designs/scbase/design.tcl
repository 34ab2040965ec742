# scbase: refchan's CSA and bias + a switched-capacitor baseline with auto-zero (issue 16) in place
# of refchan's gm-C stage; kit/README.md: design folder. MILESTONE.md: the hand analysis.
top      scbase
pins     {in out vref ibias clk vdd vss}
netlist  {../refchan/bias.spice ../refchan/csa.spice sc.spice channel.spice}
ground   vss
# the CSA input device (refchan's), enclosed by the guard ring (instance path in the layout)
guarded  {Xcsa/XM1}
# pex .op check: every pin held at a DC voltage (V), clk high (the auto-zero phase, as every
# bench's operating point); in floats to its self-bias through Rf
pex_bias {vdd 3.3 vss 0 vref 1.5 clk 3.3}
# pex .op check: DC currents into pins (A): the 10 uA reference, else every bias is off
pex_isrc {ibias 10e-6}
views    {extracted pex/scbase.spice}
# benches: the switched-capacitor kind's own (benches/), then refchan's CSA-channel benches, which
# serve where a clocked stage is judged as they are (kit/README.md: pin map, role clock)
benches  {benches ../refchan/benches}
# What a physical operating point is (kit/opcheck.tcl). Every op here is the auto-zero phase (the
# kit's clock source is high at t = 0): out tied to vref through the 60 kOhm reset path, g to the
# replica's gate voltage.
op_sane {
    i(vdd)      {1.0e-3 1.9e-3} "channel current from vdd: refchan's CSA (M1 1.05 mA, follower, references) + the gain stage's 200 uA + the replica's 10 uA; the clock logic draws nothing at rest"
    v(in)       {0.5 0.85}      "the CSA input self-biases at M1's gate-source voltage through Rf (refchan's window)"
    v(csa_out)  {0.5 0.9}       "CSA output: the follower brings n2 down to the input's DC level (refchan's window)"
    v(amp_out)  {1.3 1.7}       "the gain stage's output: vref plus RL times the difference of XMP's and XM6's currents (XM6 biased by its 1/20 replica): tens of mV; a stage whose replica failed would leave it at a rail"
    v(out)      {1.45 1.55}     "auto-zero: out tied to vref through XRR and the closed switch XSO, no DC current in the path (Co blocks it)"
}
nodeset  {in 0.68 out 1.5}
# tuvk yield: rows re-run in every Monte Carlo run (process and mismatch, corner mcpm); the others come
# from the main run at yield_typical. Not re-run: the gain bench's rows (gain, rise, undershoot,
# recovery: two 2.5 us tails, 17 s a run, 11 min of CI's two cores for 40 runs; they spread over the
# corners by 4.55-4.93 mV/fC, 0.99-1.26 ns, 0.07-0.12 %), jitter and walk (as refchan's).
yield_rows    {current noise enc ktc highpass psrr offset offset_az offset_raw inject feed}
yield_typical tt
# tuvk datasheet: as teamb_csa's (no jitter plot: it draws kit/hand.tcl's CS-TIA model from refchan's
# hand bench), with the layout. noise: the continuous density at amp_out.
datasheet_plots {
    waveform wave   {walk wave_3e-15.txt "3 fC" gain wave_9e-15.txt "9 fC" gain wave_10e-15.txt "10 fC"}
    noise    noise  {noise onoise.txt}
    walk     walk   {walk walk_q.txt}
    ac       ac     {ac ac.txt f_hp}
    offset   hist   offset
    layout   layout {}
}
