* refchan_csa: charge-sensitive TIA (seed 000, sec. 3-4.1): self-biased NMOS
* input M1 with cascode M2 and a PMOS current-source load M3 (the cascode
* gives the R* that critical damping needs with a 6 pF detector), an NMOS
* source follower M4 that brings the output down to the input's DC level,
* and the feedback Rf (rppd) || Cf (cap_cmim) from that output to the input.
* M1 runs at 1.05 mA (105 units of the pbias mirror): -0.9 % of noise charge
* against 1.0 mA (issue 12; 1.1 mA gave -1.7 % but left 2 % of current margin at ff).
* XM1 80 fingers (was 96, issue 12 PVT): the input 0.24 pF lighter (7.58 -> 7.34 pF at tt) and
* M1's gate-drain capacitance with it: the CSA 2 % faster (ngspice wn at ff_lo_cold 6.47 -> 6.61e8
* rad/s) and its pulse shorter for the same noise charge (ENC 0.196 fC at ss_hi_hot either way: the
* input is near its capacitive optimum): undershoot per MHz of high-pass corner -3.2 % (ff_lo_cold
* 1.269 -> 1.228 %/MHz).
.subckt refchan_csa in csa_out pbias vcas ibias vdd vss
XM1 n1 in vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=80
XM2 n2 vcas n1 vss sg13_hv_nmos w=10u l=0.45u ng=1 m=12
XM3 n2 pbias s3 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=105
* XM3's source resistor: 1/105 of the unit's 60 kOhm (0.6 V at 1.05 mA). The load has
* 0.75 V of Vds at ss (vdd 2.97 V less 0.66 V less n2 at 1.56 V) against a Vdsat of 0.41 V.
XR3 s3 vdd vss rppd w=10.5u l=23u b=0 m=1
XM4 vdd n2 csa_out vss sg13_hv_nmos w=10u l=0.45u ng=1 m=8
XM5 csa_out ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=10
* Rf: rppd 0.5 x 31 um (about 15.7 kOhm); Cf: cap_cmim 11 x 11 um (about 180 fF; 10 x 10 um left the
* CSA at zeta 0.86 at ff and 85 C, issue 12's PVT run: Cf raises zeta, with Cs of the gm-C stage
* scaled by the same 1.21 so that the pole-zero cancellation Rs Cs = Rf Cf holds and gain stays)
XRf csa_out in vss rppd w=0.5u l=31u b=0 m=1
XCf csa_out in cap_cmim w=11u l=11u m=1
.ends refchan_csa
