* devcell: a small test block for the layout -> DRC -> LVS -> PEX pipeline.
* One each of sg13_hv_nmos, sg13_hv_pmos (as a matched pair), rppd, cap_cmim.

* CSA-like leaf: input device with feedback Rf || Cf from out to inp.
.subckt devcell_csa inp out vss
X1 out inp vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
X2 inp out vss rppd w=0.5u l=10u b=0 m=1
X3 inp out cap_cmim w=5u l=5u m=1
.ends

* Matched PMOS pair, drawn in common centroid (ABBA) with tied-off dummies.
.subckt devcell_pair ina inb oa ob vdd
X1 oa ina vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
X2 ob inb vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
.ends

.subckt devcell inp out ina inb oa ob vdd vss
Xcsa inp out vss devcell_csa
Xpair ina inb oa ob vdd devcell_pair
.ends
