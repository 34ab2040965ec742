* refchan_gmc: gm-C AC coupling with baseline restorer and pole-zero
* cancellation, between the CSA and the discriminator.
* - Cc couples the CSA output onto the gate g of the gain device M6. It is a
*   PMOS in accumulation (gate g, source, drain and n-well on csa_out; g sits
*   0.7-0.85 V above csa_out), not a MIM: Cc is also the restorer's integrating
*   capacitance, and the high-pass corner A2 Gm/(2 pi (Cc + Cgg)) moved with
*   the MIM's +-10 % (cap_bcs with the ff corner, cap_wcs with ss) in the same
*   sense as the transconductance. The gate capacitance moves with the oxide
*   (+-4 %, the other way: thin at ff) and with the accumulation depth.
* - The transconductor (matched PMOS pair XMA1/XMA2 with NMOS mirror
*   XMA3/XMA4) integrates out - vref onto g (capacitance Cc + Cgg): the
*   output's DC point is vref plus the pair's offset, and the channel's
*   low-frequency corner is A2*gm/(2*pi*(Cc + Cgg)). Its tail XMAT is a mirror
*   of the PTAT core in the bias block (gate ptat): Gm = I/(2 n Ut) then does not
*   fall as 1/T from -30 to 85 C; I = n Ut ln 8/RT leaves it as 1/RT (rppd +-10 %).
* - M6 carries the current of the PMOS source XMP (the loop sets g so);
*   its degeneration Rs || (Rz + Cs) puts a zero at (Rs + Rz) Cs on the CSA's
*   Rf*Cf tail pole and a pole near Cs (Rz + 1/gm6) in its place (pole-zero
*   cancellation), so the pulse is short and the restorer undershoots little.
*   Rz (300 Ohm) caps the stage's high-frequency gain at RL/(Rz || Rs + 1/gm6)
*   instead of gm6 RL: a real pole near 200 MHz where most of the noise power
*   lay (issue 12: 86 % above 100 MHz), and less of the gain on gm6 (85 C).
* - The load RL returns to vref, so no DC current flows in it.
* The output is inverting: a negative-going pulse around vref.
.subckt refchan_gmc csa_out out vref pbias ptat vdd vss
XCc csa_out g csa_out csa_out sg13_hv_pmos w=10u l=2u ng=1 m=20
XM6 out g s6 vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4
XRs s6 vss vss rppd w=0.5u l=5u b=0 m=1
XRz s6 sz vss rppd w=4u l=4.5u b=0 m=1
* Cs 26.9 x 26.9 um: scaled with Cf (x 1.21, csa.spice) to keep the pole-zero cancellation
XCs sz vss cap_cmim w=26.9u l=26.9u m=1
* the output current source: 20 units of the pbias mirror (200 uA), 1/20 of the unit's
* source resistor
XMP out pbias sp vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=20
XRP sp vdd vss rppd w=1u l=11.5u b=0 m=1
* RL 7.2 um (was 7.5, issue 12 PVT): the gain that XM1's 80 fingers added (+3 %) taken back
XRL out vref vss rppd w=0.5u l=7.2u b=0 m=1
* transconductor tail: 3 units of the PTAT core's PMOS (about 4 uA at tt)
XMAT tail ptat vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=3
* the matched pair (common centroid in layout): XMA1 senses out, XMA2 vref
XMA1 da out tail vdd sg13_hv_pmos w=6u l=6u ng=1 m=2
XMA2 g vref tail vdd sg13_hv_pmos w=6u l=6u ng=1 m=2
XMA3 da da vss vss sg13_hv_nmos w=2u l=20u ng=1 m=1
XMA4 g da vss vss sg13_hv_nmos w=2u l=20u ng=1 m=1
.ends refchan_gmc
