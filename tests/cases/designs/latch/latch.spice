* latch: two cross-coupled sg13_hv inverters, a circuit with three DC solutions (q low, q high and
* the metastable middle), for the kit's operating-point checks (tests/opcheck.test).
.subckt latch q qb vdd vss
XP1 q qb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN1 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP2 qb q vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends latch
