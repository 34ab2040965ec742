* refchan_bias: every bias of the channel derived from the one current that
* enters pin ibias (10 uA from the periphery DAC, counted in the channel
* current). Outputs: ibias itself is the NMOS mirror gate; pbias the PMOS
* mirror gate, RC-filtered (50 kOhm, 2 pF to vdd, 1.6 MHz) so that the 1:100
* mirror does not carry the reference's noise into the CSA load; vcas the
* CSA cascode gate.
.subckt refchan_bias ibias pbias vcas vdd vss
* NMOS reference diode
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* NMOS mirror into the PMOS reference diode
XMB1 pd ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP0 pd pd vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1
* pbias filter: rppd 0.5 x 96 um (about 50 kOhm), cap_cmim 36 x 36 um (about 2 pF) to vdd,
* and a PMOS gate capacitor XCFM (800 um2 of gate, about 2.4 pF in inversion: vdd - pbias is
* 2.4 V) drawn under the MIM. pbias must follow vdd: the CSA load, the gm-C source and the
* pair's tail cancel vdd only as far as it does (a 1 % error costs about 8 dB of PSRR; the
* extracted pbias-vss couplings alone took tt from 44.7 to 37 dB without XCFM).
XRF pd pbias vss rppd w=0.5u l=96u b=0 m=1
XCF pbias vdd cap_cmim w=36u l=36u m=1
XCFM vdd pbias vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=8
* cascode gate: 10 uA from the PMOS mirror into a long NMOS diode
XMP1 vcasr pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1
XMC vcasr vcasr vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
* vcas filter: rppd about 50 kOhm, cap_cmim about 0.4 pF (8 MHz) against the diode's noise
XRV vcasr vcas vss rppd w=0.5u l=96u b=0 m=1
XCC vcas vss cap_cmim w=16u l=16u m=1
.ends refchan_bias
