* nmosamp: common-source stage, sg13_hv_nmos 10u/0.45u with an rppd load (about 5 kOhm)
.subckt nmosamp vdd in out vss
XM1 out in vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XR1 vdd out vss rppd w=1u l=20u b=0 m=1
.ends
