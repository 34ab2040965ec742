* disc_bias: every bias of the discriminator from the one current that enters
* pin ibias (5 uA from the periphery, counted in the pixel current).
* ibias itself is the NMOS mirror gate of the three comparator tails (XMB0,
* a 4/2 diode). nbi: 5 uA mirrored (XMB1) into the PMOS diode XPD (m=4); a
* quarter of it (XPR, m=1, 1.25 uA) leaves on nbd into the trim DAC's own
* diode (XMR in disc_dac: 10 units beside the DAC's units, so each unit
* carries about 125 nA).
.subckt disc_bias ibias nbd vdd vss
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMB1 pd ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XPD pd pd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=4
XPR nbd pd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
.ends disc_bias
