* refchan_gmc: gm-C AC coupling with baseline restorer and pole-zero
* cancellation, between the CSA and the discriminator.
* - Cc couples the CSA output onto the gate g of the gain device M6 (top
*   plate g: the bottom plate's parasitic to the substrate sits on csa_out,
*   which the CSA's follower drives, not on the high-impedance g).
* - The transconductor (matched PMOS pair XMA1/XMA2 with NMOS mirror
*   XMA3/XMA4) integrates out - vref onto g (capacitance Cc + Cgg): the
*   output's DC point is vref plus the pair's offset, and the channel's
*   low-frequency corner is A2*gm/(2*pi*(Cc + Cgg)).
* - M6 carries the current of the PMOS source XMP (the loop sets g so);
*   its degeneration Rs || Cs puts a zero at Rs*Cs on the CSA's Rf*Cf tail
*   pole and a pole at Cs/(gm6 + 1/Rs) in its place (pole-zero cancellation),
*   so the pulse is short and the restorer undershoots little.
* - The load RL returns to vref, so no DC current flows in it.
* The output is inverting: a negative-going pulse around vref.
.subckt refchan_gmc csa_out out vref pbias ibias vdd vss
XCc g csa_out cap_cmim w=26u l=26u m=1
XM6 out g s6 vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4
XRs s6 vss vss rppd w=0.5u l=5u b=0 m=1
XCs s6 vss cap_cmim w=26u l=26u m=1
XMP out pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=20
XRL out vref vss rppd w=0.5u l=7.5u b=0 m=1
* transconductor tail: 2.8 uA mirrored from ibias (2.2/4 against 4/2), turned into a
* PMOS source; with RL it sets the high-pass corner (1.07 MHz at ss extracted)
XMTN pt ibias vss vss sg13_hv_nmos w=2.2u l=4u ng=1 m=1
XMTP pt pt vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMAT tail pt vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
* the matched pair (common centroid in layout): XMA1 senses out, XMA2 vref
XMA1 da out tail vdd sg13_hv_pmos w=6u l=6u ng=1 m=2
XMA2 g vref tail vdd sg13_hv_pmos w=6u l=6u ng=1 m=2
XMA3 da da vss vss sg13_hv_nmos w=2u l=20u ng=1 m=1
XMA4 g da vss vss sg13_hv_nmos w=2u l=20u ng=1 m=1
.ends refchan_gmc
