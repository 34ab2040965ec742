* scbase_sc: switched-capacitor AC coupling and baseline restoration with auto-zero, between the
* CSA (csa_out, a positive-going pulse on a DC level near 0.68 V) and the discriminator (out, a
* negative-going pulse around vref). MILESTONE.md gives the hand analysis behind every size.
* Signal path (phi2, the amplify phase): csa_out -> Cc -> g, the gate of the common-source gain
* stage XM6 (refchan's pole-zero shaper: Rs || (Rz + Cs) on its source, a PMOS current source and
* RL to vref on its drain amp_out), then the hold capacitor Co from amp_out to out.
* Auto-zero (phi1, clock pin high): the switch XSG ties g to vgr, a replica of XM6 at 1/20 of its
* current (the stage's bias, sampled on Cc), and the switch XSO ties out through XRR to vref, so Co
* stores amp_out - vref: the stage's whole output offset (XM6 against XMP, RL) is stored and
* subtracted (output offset storage). XRR (60 kOhm) with Co sets the auto-zero phase's time
* constant tau = XRR*Co (about 120 ns): the sample is the stage's output low-passed at 1/(2 pi tau),
* so the channel's wide-band noise is not held, and a pulse during auto-zero leaves at most
* area/tau of itself (about 1.5 % of its amplitude) in the baseline.
* Switches: NMOS, each with a half-width dummy (source and drain on the switch's high-impedance
* side, gate on the complementary phase, switched one inverter later) that takes back the channel
* charge and the overlap feedthrough the switch leaves there.
.subckt scbase_sc csa_out out amp_out vref pbias clk vdd vss
Xck clk az1 az1b az2 az2b vdd vss scbase_clk
* --- gain stage (refchan's shaper: XM6 40 um, Rs, Rz + Cs pole-zero, XMP 200 uA, RL to vref) ---
XCc csa_out g cap_cmim w=36u l=36u m=1
XM6 amp_out g s6 vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4
XRs s6 vss vss rppd w=0.5u l=5u b=0 m=1
XRz s6 sz vss rppd w=4u l=4.5u b=0 m=1
XCs sz vss cap_cmim w=26.9u l=26.9u m=1
XMP amp_out pbias sp vdd sg13_hv_pmos w=4.5u l=2.25u ng=1 m=20
XRP sp vdd vss rppd w=1u l=11.5u b=0 m=1
XRL amp_out vref vss rppd w=0.5u l=7.5u b=0 m=1
XClp amp_out vss cap_cmim w=10u l=10u m=1
* --- the bias sampled on g: a replica of XM6 at 1/20 (10 uA from one pbias unit) ---
XMPR vgr pbias spr vdd sg13_hv_pmos w=4.5u l=2.25u ng=1 m=1
XRPR spr vdd vss rppd w=0.5u l=118u b=0 m=1
XMR vgr vgr sr vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XRRs sr vss vss rppd w=0.5u l=100u b=0 m=1
* --- input switch (phi1) and its dummy ---
XSG g az1 vgr vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XDG g az1b g vss sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
* --- hold capacitor and the output auto-zero switch (not phi2: opens after XSG) and its dummy ---
XCo amp_out out cap_cmim w=36u l=36u m=1
XRR out m vss rppd w=0.5u l=118u b=0 m=1
XSO m az2 vref vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XDO m az2b m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends scbase_sc

* scbase_inv: a 3.3 V CMOS inverter (logic of the clock generator).
.subckt scbase_inv a y vdd vss
XN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends scbase_inv

* scbase_nor: a 3.3 V two-input NOR.
.subckt scbase_nor a b y vdd vss
XNA y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XNB y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPA pm a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XPB y b pm vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends scbase_nor

* scbase_clk: two non-overlapping phases from the one clock pin (high = auto-zero), by a
* cross-coupled NOR pair with two inverters of delay in each feedback. phi1 (clk high) drives the
* input switch (az1 = phi1 buffered, its dummy az1b one inverter later); az2 = not phi2 drives the
* output switch: it closes before phi1 starts and opens after phi1 ends (the non-overlap gap), so
* the input switch's charge lands on g while out is still tied to vref. az2b (one inverter after
* az2) drives the output dummy.
.subckt scbase_clk clk az1 az1b az2 az2b vdd vss
Xi0 clk clkb vdd vss scbase_inv
Xi1 clkb clkp vdd vss scbase_inv
Xn1 clkb p2d p1 vdd vss scbase_nor
Xn2 clkp p1d p2 vdd vss scbase_nor
Xd1a p1 p1x vdd vss scbase_inv
Xd1b p1x p1d vdd vss scbase_inv
Xd2a p2 p2x vdd vss scbase_inv
Xd2b p2x p2d vdd vss scbase_inv
Xb1a p1d az1n vdd vss scbase_inv
Xb1b az1n az1 vdd vss scbase_inv
Xb1c az1 az1b vdd vss scbase_inv
Xb2a p2d az2 vdd vss scbase_inv
Xb2c az2 az2b vdd vss scbase_inv
.ends scbase_clk
