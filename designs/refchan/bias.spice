* refchan_bias: every bias of the channel derived from the one current that
* enters pin ibias (10 uA from the periphery DAC, counted in the channel
* current). Outputs: ibias itself is the NMOS mirror gate; pbias the PMOS
* mirror gate, RC-filtered (50 kOhm, 2 pF MIM and a PMOS gate capacitor to vdd)
* so that the 1:110 mirror does not carry the reference's noise into the CSA
* load; vcas the CSA cascode gate; ptat the gate of the gm-C restorer's tail
* source, a current proportional to absolute temperature (issue 12: the
* restorer's weak-inversion transconductance I/(2 n Ut) stays flat over
* -30...85 C instead of falling as 1/T).
.subckt refchan_bias ibias pbias vcas ptat vref vdd vss
* NMOS reference diode
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
* NMOS mirror into the PMOS reference diode. Every PMOS of the pbias mirror is
* a 1.5u/0.75u unit (0.55 V of overdrive at 10 uA, tt: the old 1u/4u unit ran
* at 1.66 V and left the CSA load 0.23 V over Vdsat at ss) above an rppd source
* resistor that drops 0.6 V at the unit current (60 kOhm for one unit, 1/N of
* it under N units): the resistors set the mirror ratio with the devices, and
* the degeneration (gm R = 2) keeps the load's noise current at the old level
* although the units' gm is three times the old one.
XMB1 pd ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP0 pd pd sp0 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=1
XRP0 sp0 vdd vss rppd w=0.5u l=118u b=0 m=1
* pbias filter: rppd 0.5 x 96 um (about 50 kOhm), cap_cmim 50 x 50 um (about 3.8 pF) to vdd,
* and a PMOS gate capacitor XCFM (800 um2 of gate, about 2.4 pF in inversion: vdd - pbias is
* 1.8 V) drawn under the MIM. pbias must follow vdd: the CSA load, the gm-C source and the
* cascode branch cancel vdd only as far as it does (the degenerated gm-C source turns a 1 %
* pbias error into 3 uA/V into RL: 4.4 -> 6.2 pF took PSRR at ss from 40 to 43.3 dB, schematic).
XRF pd pbias vss rppd w=0.5u l=96u b=0 m=1
XCF pbias vdd cap_cmim w=50u l=50u m=1
XCFM vdd pbias vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=8
* cascode gate: 10 uA from the PMOS mirror into a long NMOS diode
XMP1 vcasr pbias sp1 vdd sg13_hv_pmos w=1.5u l=0.75u ng=1 m=1
XRP1 sp1 vdd vss rppd w=0.5u l=118u b=0 m=1
XMC vcasr vcasr vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
* vcas filter: rppd about 50 kOhm, cap_cmim about 0.4 pF (8 MHz) against the diode's noise
XRV vcasr vcas vss rppd w=0.5u l=96u b=0 m=1
XCC vcas vss cap_cmim w=16u l=16u m=1
* PTAT core (beta multiplier): the PMOS mirror XMPa/XMPb forces one current through the
* NMOS diode XMNa (2 units) and XMNb (16 units, source resistor XRT); both run in weak
* inversion, so XRT drops n Ut ln 8 and I = n Ut ln 8 / RT (about 1.4 uA at tt). XMNc
* (gate on vref, the quiet 1.5 V line) cascodes XMNb: without it the vdd-following diode
* node ptat reached the core's gate node ng through XMNb's gate-drain capacitance and the
* tail current moved 1.5 uA per volt of vdd at 1 MHz (PSRR 38 dB); it also holds XMNb's
* drain near XMNa's (less DIBL mismatch in the 70 mV the core runs on).
XMPa ptat ptat vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XMPb ng ptat vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XMNa ng ng vss vss sg13_hv_nmos w=10u l=1u ng=1 m=2
XMNc ptat vref nc vss sg13_hv_nmos w=10u l=1u ng=1 m=2
XMNb nc ng sr vss sg13_hv_nmos w=10u l=1u ng=1 m=16
* XRT 131 um (was 135, issue 12 layout): the extracted view's high-pass corner sat 11 % under the
* schematic's (at ss 0.994 MHz against 1.121: Cc's own gate poly and metal over its csa_out
* n-well, 72 fF from g to csa_out, and the mirror node da's 53 fF to the substrate); 3 % more
* PTAT current re-centres it between the extracted ss corner (>= 1 MHz) and the schematic ff
* undershoot (<= 2 %).
* XRT 125 um (was 131, issue 12 PVT): RL's 7.2 um lowered the restorer's loop gain A2 and the
* high-pass corner 1.5 %; re-centred at the same schematic ss corner (1.14 MHz, extracted 1.01).
XRT sr vss vss rppd w=0.5u l=125u b=0 m=1
* start-up: at zero current ptat sits at vdd and ng at 0 V; XMsu (gate on the ibias diode,
* 0.9 V) then conducts from ptat into ng and the core leaves zero. Running, ng is 0.5-0.6 V
* and XMsu's Vgs is 0.3-0.45 V, under its threshold (below 1 nA, op at ss).
XMsu ptat ibias ng vss sg13_hv_nmos w=1u l=10u ng=1 m=1
* ptat filter (issue 12, layout): cap_cmim 52.5 x 21.4 um (about 1.7 pF; 56 x 20 um until XM1 went to
* 80 fingers and the CSA under it got narrower than 56 um of MIM) from ptat to vdd. ptat,
* the PMOS gate line of the PTAT core and of the restorer's tail XMAT, must follow vdd like pbias:
* the beta multiplier's loop amplifies any error (schematic: 40 fF from ptat to vss took PSRR at
* tt from 46.2 to 35.4 dB; the first extracted layout had 39 fF of it, routing to the gm-C stage,
* and 33 dB). With the MIM, 40 fF cost 2 dB instead of 11. Drawn over the CSA's load, no
* substrate area (bottom plate vdd).
XCPT ptat vdd cap_cmim w=52.5u l=21.4u m=1
.ends refchan_bias
