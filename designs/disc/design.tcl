# disc: leading-edge discriminator with a per-pixel 6-bit threshold-trim DAC and its trim register
# (issue 14), kit/README.md: design folder. Benches instantiate the block by its pins (its digital
# pins have no role in the CSA-channel pin map).
top      disc
pins     {in vref ibias hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd vss}
netlist  {bias.spice cmp.spice dac.spice reg.spice disc.spice}
ground   vss
# the comparator's input pair (the block's offset and noise), in a closed ptap guard ring
guarded  {Xcmp/XM1 Xcmp/XM2}
# pex .op check: the pins held at DC (V), the register transparent at code 29 (a threshold near
# 6 mV), in at vref; the read lines q0..q5 float (released)
pex_bias {vdd 3.3 vss 0 vref 1.5 in 1.5 wr 3.3 rd 0 d0 3.3 d1 0 d2 3.3 d3 3.3 d4 3.3 d5 0}
# pex .op check: the 5 uA bias current into ibias, else every bias is off
pex_isrc {ibias 5e-6}
views    {extracted pex/disc.spice}
# What a physical operating point is (kit/opcheck.tcl). Values at tt/ff/ss with the code anywhere
# in 0..63 and the register transparent or holding; windows exclude a dead bias or a diverged point.
op_sane {
    i(vdd)    {40e-6 1e-3}  "comparator tails 50 + 30 + 30 uA, the OTA's output branch 60 uA, the references 11 uA and up to 8 uA of code current: 180-200 uA over corners and codes; up to about 410 uA when in sits at the threshold (a sweep's start, a trim search): the OTA output c3 at mid-rail and the first inverter conducting through"
    v(ibias)  {0.5 1.3}       "the NMOS reference diode XMB0 at 5 uA: its Vgs (0.82 V at tt)"
    v(nbd)    {0.5 1.3}       "the DAC's unit diode (12 units at 1.25 uA): its Vgs (0.77 V at tt)"
    v(o1)     {2.3 3.7}       "stage-1 load node: vdd (2.97-3.63 V) less RL1 x (half the 50 uA tail + the code current), 0.2-0.45 V below vdd"
    v(o2)     {2.3 3.7}       "stage-1 load node: vdd less RL1 x (half the tail + the pedestal), about 0.3 V below vdd"
}
# tuvk yield: rows re-run in every Monte Carlo run: the current and the trimmed Monte Carlo's two rows
# (with global process variation too: each run is a pixel of another die); every other row is taken
# from the main run at corner yield_typical in the same view (the transfer, delay and register benches
# are transients or 8-code sweeps, minutes per deck in the extracted view)
yield_rows    {current pretrim posttrim}
yield_typical tt
# tuvk datasheet: plots as name kind spec (kit/README.md: datasheet), data from this run at yield_typical
datasheet_plots {
    input   wave   {delay wave_hit.txt "in: the delay bench's five pulses of 3-10 fC (5 mV/fC)"}
    layout  layout {}
}
