# teamb_csa: team B's timing-pixel channel (CSA + AC coupling with baseline restorer), drawn in
# xschem; kit/README.md: a design folder. Schematic view only (no layout, no extracted view).
#
# Netlisting (batch, run in this folder so that the block symbols are found by name; PDK and
# PDK_ROOT set because the login shell may name another kit; the output goes under build/):
#   cd tests/cases/designs/teamb_csa && PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk \
#   xschem -n -s -q -x --rcfile /opt/pdk/ihp-sg13g2/libs.tech/xschem/xschemrc \
#     --tcl 'set top_is_subckt 1' -o <repo>/build/teamb_csa/xschem \
#     --netlist_filename teamb_csa.spice teamb_csa.sch
# (the variable is top_is_subckt; `set top_subckt 1` is silently ignored and leaves the top as
# "**.subckt" comment lines.) The .subckt pin order comes from teamb_csa.sym beside the .sch.
# From another folder, XSCHEM_USER_LIBRARY_PATH=<this folder> gives the same netlist.
top        teamb_csa
pins       {VDDA VSSA IREF_SINK VTH_REF SENSOR_IN TO_DISC}
schematic  {teamb_csa.sch}
# no benches of our own: refchan's (a channel of the same kind), run through pinmap.tsv
benches    {../../../../designs/refchan/benches}
# What a physical operating point is (kit/opcheck.tcl). Windows hold tt/ff/ss/sf/fs and 40
# mismatch runs at mc/mcff/mcss (xschem netlist, ngspice 45) with room to spare.
op_sane {
    i(VDDA)      {1.0e-3 1.7e-3} "all of the channel current comes from VDDA, the 10 uA bias included (it leaves by IREF_SINK): M1 about 1.07 mA + CSA follower 120 uA + output follower 60 uA + references; 1.28-1.35 mA over the corners and mismatch"
    v(SENSOR_IN) {0.5 0.9}       "the CSA input self-biases at M1's gate-source voltage through Rf (0.65-0.73 V over the corners)"
    v(csa_out)   {0.5 0.9}       "CSA output: the follower MF brings n2 down to the input's DC level, Rf carries no DC current (equal to SENSOR_IN)"
    v(vcas)      {1.0 1.8}       "cascode gate: the NMOS diode MNC at 10 uA (1.28-1.50 V)"
    v(pb_load)   {0.6 2.3}       "CSA load gate = IREF_SINK through the RC filter: VDDA less the PMOS diode MPR at 10 uA, 1.7-2.0 V below VDDA (0.94-1.92 V)"
    v(pb_lo)     {1.6 3.1}       "gate of the output follower's source and the OTA tail: VDDA less the wide PMOS diode MPL at 10 uA, about 0.9 V (2.03-2.74 V)"
    v(TO_DISC)   {1.45 1.85}     "the restorer holds TO_DISC at VTH_REF = 1.65 V within the OTA's offset (a few mV); a faulty OTA with a 100 mV offset is still a physical point and must come out as a FAIL of the offset row, not as an ERROR"
}
# tuvk yield: rows re-run in every Monte Carlo run (cheap benches); jitter (5 min per deck) and
# CFD walk (0-2 ps against 100 ps) come from the main run at yield_typical.
yield_rows    {current gain rise noise enc highpass undershoot psrr offset}
yield_typical tt
# tuvk datasheet: as refchan's, without the jitter plot (it draws kit/hand.tcl's CS-TIA model from
# benches/hand.spice, which probes refchan's inner instances) and without the layout plot.
datasheet_plots {
    waveform wave   {walk wave_3e-15.txt "3 fC" gain wave_9e-15.txt "9 fC" gain wave_10e-15.txt "10 fC"}
    noise    noise  {noise onoise.txt}
    walk     walk   {walk walk_q.txt}
    ac       ac     {ac ac.txt f_hp}
    offset   hist   offset
}
