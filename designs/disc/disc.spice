* disc: leading-edge discriminator with a per-pixel 6-bit threshold-trim DAC
* and its trim register, 3.3 V devices only.
* Pins: in (the channel output, refchan's out: DC at vref, a negative-going
* pulse on a hit), vref (the channel's reference line, 1.5 V), ibias (5 uA
* bias current in), hit (full-swing digital hit, high while in is below the
* threshold), d0..d5 (column data lines of the register, bit 0 the LSB),
* wr (row write strobe: the latches follow d0..d5 while it is high), rd
* (row read strobe: the latches drive q0..q5 while it is high), q0..q5
* (column read lines), vdd (3.3 V), vss.
* Threshold: (code - 16) LSB below vref, LSB = I_unit/gm1 (about 0.5 mV at tt).
.subckt disc in vref ibias hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd vss
Xbias ibias nbd vdd vss disc_bias
Xcmp in vref o1 o2 hit ibias vdd vss disc_cmp
Xdac o1 o2 vref nbd b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vss disc_dac
Xreg d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss disc_reg
.ends disc
