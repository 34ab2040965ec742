* disc_cmp: the comparator, continuous time, three stages to a full-swing hit.
* Stage 1 (the preamplifier, sets offset and noise): NMOS pair XM1 (in) /
* XM2 (vref), W*L = 20 um2 each (common centroid in layout), 50 uA tail,
* rppd loads RL1 (12 kOhm) to vdd. The trim DAC (disc_dac) sinks its code current from o1
* and its pedestal from o2: the pair balances (o1 = o2) when
* gm1 (vref - in) = I_code - I_ped, i.e. the threshold sits
* (I_code - I_ped)/gm1 below vref (the refchan output falls on a hit).
* Stage 2: NMOS pair XM3/XM4, 30 uA tail, rppd loads RL2 (20 kOhm). The
* pair is w=6u (not 10u): its gates are most of o1/o2's capacitance, the
* first stage's time constant (extracted, ss: 3 fC delay 3.09 -> 2.95 ns);
* its offset over stage 1's gain grows from 1.55 to 2.0 mV (W*L 3 um2).
* Stage 3: a symmetric OTA (NMOS pair XM5/XM6, 35 uA tail (m=7: the OTA's
* current charges its output c3 at small overdrive; 30 uA missed the delay
* limit at ss by 0.1 ns in the extracted view), into PMOS diodes,
* mirrored 1:2 to the output node c3, one side through an NMOS mirror): the
* output swings rail to rail; two inverters (XI1, XI2) give hit, high on a
* hit. The OTA rests saturated (stage 2 holds it at gain x threshold), c3 at
* vss; its output current sets how fast c3 slews to the first inverter's
* threshold, which a strong NMOS (2/0.45 against a 0.6/0.45 PMOS) puts near
* 1 V instead of mid-rail: a short pulse just past the threshold (the 3 fC
* end of the channel's range) then still turns the hit over.
.subckt disc_cmp in vref o1 o2 hit nb vdd vss
* stage 1
XM1 o1 in t1 vss sg13_hv_nmos w=20u l=1u ng=4 m=1
XM2 o2 vref t1 vss sg13_hv_nmos w=20u l=1u ng=4 m=1
XRL1 vdd o1 vss rppd w=0.5u l=24u b=0 m=1
XRL2 vdd o2 vss rppd w=0.5u l=24u b=0 m=1
XMT1 t1 nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=10
* stage 2
XM3 p1 o1 t2 vss sg13_hv_nmos w=6u l=0.5u ng=2 m=1
XM4 p2 o2 t2 vss sg13_hv_nmos w=6u l=0.5u ng=2 m=1
XRL3 vdd p1 vss rppd w=0.5u l=40u b=0 m=1
XRL4 vdd p2 vss rppd w=0.5u l=40u b=0 m=1
XMT2 t2 nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=6
* stage 3: symmetric OTA
XM5 a1 p1 t3 vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XM6 a2 p2 t3 vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMT3 t3 nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=7
XPA1 a1 a1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XPA2 a2 a2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XPB a3 a1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2
XNA a3 a3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=2
XPO c3 a2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2
XNO c3 a3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=2
* output inverters
XI1N c4 c3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI1P c4 c3 vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XI2N hit c4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI2P hit c4 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends disc_cmp
