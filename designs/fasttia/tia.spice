* fasttia_tia: fast transimpedance amplifier (seed 000, sec. 4.2, fig. 9):
* a self-biased SiGe HBT common-emitter input XQ1 (npn13G2, 10 emitters),
* an NMOS cascode XM2 that holds XQ1's collector below its vce_max (1.6 V)
* and gives the gain node n2 a high resistance, a PMOS current-source load
* XM3 (units of refchan's pbias mirror), an NMOS source follower XM4 that
* brings the output down to the input's DC level (Vbe plus Ib Rf), and the
* feedback Rf (rppd) || Cf (cap_cmim) from that output to the base. The base
* current (Ic/beta, about 1.5 uA) flows in Rf (seed 4.42: r_pi = VT/Ib).
* Why an HBT (MILESTONE.md): at the same 0.9 mA its gm is 33 mS (VBIC, tt) against
* about 16 mS for refchan's 960 um hv NMOS, and it adds 0.05 pF to the 6 pF
* detector where that NMOS adds 1.3 pF of gate: series noise in charge ~ Cin/sqrt(gm).
* Ten emitters (Nx=10): the base and emitter resistances scale as 1/Nx and their
* thermal noise is series noise too (lone CE stage at 1 mA: 2.15 nV/sqrt(Hz) at
* Nx=1, 1.19 at Nx=4, 0.85 at Nx=10).
* Sizing (MILESTONE.md): tau = 1/wn = 1.03 ns (tt, ngspice) with refchan's gm-C
* stage behind it unchanged; its pole-zero pair (Rs + Rz) Cs = 2.8 ns cancels the
* slower of the TIA's two real poles, so the TIA is over-damped on purpose (zeta
* 1.58): Rf 24 um (12.2 kOhm) and Cf 13.5 x 13.5 um (276 fF) put that pole there
* (undershoot 1.5 %) at a channel gain of 5.3 mV/fC (noise 0.80 mV).
.subckt fasttia_tia in csa_out pbias vcas ibias vdd vss
XQ1 n1 in vss vss npn13G2 Nx=10
* XM2 wide (320 um): at vcas 1.40-1.64 V its Vgs leaves XQ1's collector at 0.59-0.70 V,
* base-collector forward by at most 0.24 V (ff); at 160 um it was 0.29 V
XM2 n2 vcas n1 vss sg13_hv_nmos w=10u l=0.45u ng=1 m=32
XM3 n2 pbias s3 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=90
* XM3's source resistor: 1/90 of the pbias unit's 60 kOhm (0.6 V at 0.9 mA)
XR3 s3 vdd vss rppd w=9u l=23u b=0 m=1
XM4 vdd n2 csa_out vss sg13_hv_nmos w=10u l=0.45u ng=1 m=8
XM5 csa_out ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=10
XRf csa_out in vss rppd w=0.5u l=24u b=0 m=1
XCf csa_out in cap_cmim w=13.5u l=13.5u m=1
.ends fasttia_tia
