* disc_dac: the per-pixel threshold-trim DAC, 6 bits, binary weighted from
* one unit NMOS current sink (w=0.8u l=8u, about 125 nA from nbd; common
* centroid in layout, with the diode XMR that sets their gate nbd from the
* 1.25 uA disc_bias sends: 10 units, so one unit carries 1/10 of it, 125 nA).
* Bit k is 2^k units in parallel (XU<k>, m = 2^k);
* its gate gk is switched, not its drain: the NMOS XSP<k> passes nbd to gk
* when the register bit b<k> is 1, XSN<k> pulls gk to vss when bb<k> (its
* complement) is 1; no switch carries DC current, so no switch resistance
* enters the unit current. All code units sink from node dn, the pedestal
* XUP (16 units, always on) from node dp; each node reaches its stage-1
* load (o1, o2) through one cascode (XKC, XKP, gate at vref), so the 79
* unit drains do not load o1 and every unit sees about 0.7 V of Vds
* whatever o1 does.
.subckt disc_dac o1 o2 vref nbd b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vss
XMR nbd nbd vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=10
XKC o1 vref dn vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XKP o2 vref dp vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XUP dp nbd vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=16
XU0 dn g0 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=1
XU1 dn g1 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=2
XU2 dn g2 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=4
XU3 dn g3 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=8
XU4 dn g4 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=16
XU5 dn g5 vss vss sg13_hv_nmos w=0.8u l=8u ng=1 m=32
XSP0 g0 b0 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP1 g1 b1 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP2 g2 b2 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP3 g3 b3 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP4 g4 b4 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP5 g5 b5 nbd vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN0 g0 bb0 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN1 g1 bb1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN2 g2 bb2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN3 g3 bb3 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN4 g4 bb4 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSN5 g5 bb5 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends disc_dac
