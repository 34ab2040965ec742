# fasttia, issue 15: a fast-TIA reference channel through refchan's pin map (schematic milestone, layout)

Every figure here was printed in this worktree by the committed tree's runs:
`tclsh kit/tuvk.tcl run -design designs/fasttia -set test -views schematic -runs 40` (tt/ff/ss and
the 40-run offset Monte Carlo at mc/mcff/mcss), `tclsh kit/tuvk.tcl hand -design designs/fasttia`,
`tclsh kit/tuvk.tcl faults -design designs/fasttia`; the layout's (issue 15 step 4) by `make
DESIGN=designs/fasttia physical` and `tclsh kit/tuvk.tcl run -design designs/fasttia -corners tt
-views extracted` (then `-corners ff,ss`). refchan's figures are its committed
`designs/refchan/datasheet.md` (schematic / extracted).

**Status: schematic view signed off at tt/ff/ss (every row PASS); layout drawn (issue 15 step 4):
`make DESIGN=designs/fasttia physical` passes (DRC 0 on the full deck, guard ring closed, LVS match
in KLayout and netgen, PEX .op check), 144.5 x 143.5 um; extracted view at tt/ff/ss: every row PASS (23 at tt, 45 at
ff/ss); jitter at 3 fC 37.56 / 30.10 / 47.76 ps against refchan's extracted 67.23 / 54.43 / 83.58.
Not done: the jitter rows at PVT, yield in the extracted view, datasheet (below,
"Not done"). The PVT run of the other rows passes every brief figure at 20 corners; our own damping
row fails at six hot ones (below).**
The design is not in TEST_DESIGNS.

## The channel

`channel.spice`: refchan's bias block (`../refchan/bias.spice`, refchan_bias) + the fast TIA
(`tia.spice`, fasttia_tia) + refchan's gm-C stage (`../refchan/gmc.spice`, refchan_gmc), both of
refchan's blocks by reference (design.tcl `netlist`), pins and pin map as refchan's, refchan's
benches by role (design.tcl `benches {benches ../../designs/refchan/benches}`; the own folder holds
only `hand.spice`, which probes this topology's devices).

### Why a SiGe HBT (npn13G2) and not the 3.3 V NMOS

Series noise in charge at the sensor goes as `Cin·sqrt(1/gm)`, and at this sensor (6 pF) and
current (0.9 mA in the input device) the HBT wins on both:

| input device at 0.9-1.05 mA | gm | capacitance added to the 6 pF | source |
|---|---|---|---|
| refchan's hv NMOS, 960 um / 0.45 um at 1.05 mA | about 16 mS | about 1.3 pF of gate | shared/notes/sg13g2-hv-facts.md (640-1280 um: 16.5-20.5 mS at 1.2 mA, 0.59-1.04 pF) |
| npn13G2, Nx = 10 at 0.9 mA | 33.0 mS (tt), 41.9 (ff), 26.8 (ss) | cbe + cbep + cbc = 0.046 pF | `hand_gm`, `hand_Cin` of benches/hand.spice |

The price: vce_max of the model is 1.6 V (BVceo), so the collector is held by an NMOS cascode
(XQ1's collector 0.59-0.70 V over the corners, an op_sane window); the emitter and base resistances
are series noise too, hence ten emitters (a lone CE stage at 1 mA: 2.15 nV/sqrt(Hz) input noise at
Nx = 1, 1.19 at 4, 0.85 at 10, ngspice); the base current (1.5 uA, beta 600-700) flows in Rf and is
shot noise (its share below, small: r_pi = 24 kOhm, not the seed's 300 Ohm). The kit learned an
optional `hbt` column in corners.tsv for cornerHBT.lib (hbt_typ; hbt_bcs with ff, hbt_wcs with ss;
`_mismatch` and `hbt_typ_stat+mismatch` for the Monte Carlo sets).

### Why refchan's gm-C stage fits, and what it asks of the TIA (zeta 1.6)

refchan's gm-C stage is reused unchanged. Its degeneration Rs || (Rz + Cs) has a zero at
(Rs + Rz) Cs = 2.8 ns (tuned to refchan's Rf Cf) that cancels a pole there. A critically damped TIA
with tau = 1.2 ns has a double pole at 1.2 ns that this zero cannot cancel: the pulse then undershoots.
Schematic tt scans of Rf and Cf (channel undershoot against TIA zeta): zeta 0.85 -> 17.5 %, 1.05
-> 10.4 %, 1.26 -> 6.9 %, 1.38 -> 4.3 %, 1.46 -> 2.6 %, 1.87 -> 1.5 %, 2.30 -> 1.7 %. So this TIA is
over-damped on purpose: its natural frequency stays at the collection time (tau = 1/wn = 1.03 ns at
tt from the AC response; eq. 3.23), its slower real pole sits near the gm-C zero (cancelled) and its
faster one at tau/(zeta + sqrt(zeta^2 - 1)) = 0.4 ns: the channel's edge is the fast pole and the
gm-C stage's own Rz Cs pole (rise 0.83 ns at 9 fC against refchan's 1.06). The damping row is
revised once at this milestone for it (below). A stage of our own with a smaller Cs and a critically
damped TIA was not tried: the reuse meets every row.

### Sizing (tia.spice)

XQ1 npn13G2 Nx = 10; cascode XM2 320/0.45 um (at 160 um XQ1's base-collector junction was forward
by 0.29 V at ff, now 0.24 V); load XM3 = 90 units of refchan's pbias mirror (0.9 mA) over a 1/90 rppd
source resistor; follower XM4 80/0.45 um with 100 uA from XM5 (10 units of the ibias mirror); Rf =
rppd 0.5 x 24 um (12.2 kOhm), Cf = cap_cmim 13.5 x 13.5 um (276 fF). Channel current 1.241 mA at tt
against refchan's 1.390 (schematic) / 1.371 (extracted).

## Hand analysis beside ngspice (topologies/fasttia/hand.tcl, benches/hand.spice)

The script carries the closed forms of sec. 4.2 and appendix B: wn (4.44), zeta (4.45), Rm0 (4.48)
and its approximation g_m R* R_in (4.49), the peak of 4.70 at T_peak (5.31), the steepest slope (4.73
when tc < tau, else 4.55), the noise terms B.3 (base shot), B.13 (collector shot, R_out of B.8), B.16
(RC), B.20 (Rf), and the jitter 4.75 = noise / slope. Inputs are read from the instances at each
corner (bench comments). Standalone on the seed's own example (sec. 4.2.4: gm 0.78 S, r_pi 300,
RC 35, Rf 4k, Cf 60 fF, Cin 1.5 pF, CL 6 pF, 2 fC in 150 ps): wn 5.62e9 rad/s (seed 5.61e9), tau 178
ps (178), zeta 1.069 (1.09), Rm0 2616 Ohm (2.61k), peak 10.5 mV (10.24), slope 0.071 mV/ps (0.071),
sigma_RC 18.1 uV (18.5); sigma_b 364 uV against the printed 449.9, sigma_Rf 145 (119.5), sigma_c 68
(57.8), jitter 5.6 ps (6.61): the printed noise terms come from the seed's numerical PSD (fig. 13),
not from its closed forms at zeta = 1.

This TIA at the TIA output csa_out (`tuvk hand`, ratio = hand / ngspice):

| corner | wn (rad/s) | zeta | gain (V/C) | slope (V/s) | noise 1 MHz-10 GHz (V) | jitter 9 fC (s) |
|---|---|---|---|---|---|---|
| tt | 8.60e8 / 9.70e8 = 0.887 | 1.535 / 1.581 = 0.971 | 3.69e12 / 3.42e12 = 1.079 | 2.89e7 / 4.11e7 = 0.702 | 381 uV / 535 uV = 0.713 | 13.2 / 13.0 ps = 1.015 |
| ff | 1.059e9 / 1.189e9 = 0.891 | 1.515 / 1.555 = 0.974 | 3.97e12 / 3.67e12 = 1.081 | 3.18e7 / 4.85e7 = 0.656 | 364 / 514 uV = 0.709 | 11.5 / 10.6 ps = 1.081 |
| ss | 7.10e8 / 7.88e8 = 0.901 | 1.575 / 1.605 = 0.982 | 3.42e12 / 3.10e12 = 1.104 | 2.61e7 / 3.37e7 = 0.773 | 399 / 535 uV = 0.744 | 15.3 / 15.9 ps = 0.963 |

Hand noise terms at tt (V rms at csa_out): collector shot 344 uV, Rf 147 uV, base shot 73 uV, RC
9 uV: the series (collector) term leads, unlike the seed's example (r_pi = 300 Ohm there).
Differences over 30 %: only the slope at ff (0.656; tt 0.702 and ss 0.773 just inside). Reason
(hand_notes.tsv): the hand form takes the seed's rectangular pulse (q/tc for 1.2 ns) and zeta = 1;
the benches' sensor current is a triangle that peaks at 2q/tc at 450 ps; convolved numerically with
the same poles (tau 1.16 ns) the triangle's steepest slope is x1.30 the rectangle's at zeta = 1 and
x1.43 at zeta = 1.58. The noise ratio (0.71-0.74) is inside 30 %: what the two-pole model leaves out
(the follower and the cascode node as poles, the base and emitter resistances' thermal noise, the
load's and follower's noise) all add noise. Slope and noise err the same way, so the jitter agrees
within 8 %.

## Specification (spec.tsv): every row of refchan's, brief column unchanged, plus two

Every row of refchan's table is copied with the brief's figure and its limit unchanged, and with
refchan's reason where it is ours (enc, recovery, walk_le, jitter9_le, jitter3_le, linearity,
headroom: their reasons hold for any channel of the kind at the brief's gain floor and rise).
Changed or added at this milestone:

- **damping** (ours; revised = yes, once, here): 1.45..2.4 instead of refchan's CSA window 0.9..1.5.
  Reason in the row: the TIA is over-damped on purpose so that refchan's gm-C zero cancels its slow
  pole (scan above); the window holds the design (1.56-1.61 over tt/ff/ss) and fails Rf at half
  length (1.02-1.06) and Cf at 0.44 of its area (0.72) (the planted faults rf_half and cf_small; both also fail the undershoot row).
  The row now reads "TIA damping" and probes the same net csa_out.
- **jitter3_ref** (ours, issue 15): jitter at 3 fC <= 67.2 ps, refchan's extracted tt figure, judged at
  every corner and view (stricter than the issue's tt-extracted reading).
- **current_ref** (ours, issue 15): channel current <= 1.37 mA, refchan's extracted tt figure, judged
  at every corner and view.
- Leading-edge and CFD walk are stated by refchan's rows walk (CFD, brief <= 100 ps) and walk_le
  (one fixed 6 mV threshold, ours <= 700 ps).
- area (brief <= 150 x 150 um, producer step `layout`): kept; an ERROR until the layout exists.

## Schematic sign-off, tt / ff / ss (all PASS; area ERROR before the layout, PASS since: 144.5 um)

| row | limit | fasttia tt / ff / ss | refchan schematic tt / ff / ss (extracted) |
|---|---|---|---|
| current | <= 1.5 mA | 1.241 / 1.262 / 1.217 | 1.390 / 1.415 / 1.363 (1.371 / 1.393 / 1.346) |
| gain | >= 4 mV/fC | 5.318 / 5.524 / 4.910 | 5.365 / 5.310 / 5.057 |
| rise | <= 1.5 ns | 0.828 / 0.744 / 0.935 | 1.064 / 0.966 / 1.194 |
| noise | <= 1 mV | 0.800 / 0.728 / 0.830 | 0.952 / 0.845 / 0.993 |
| enc | <= 0.25 fC | 0.150 / 0.132 / 0.169 | |
| jitter9 | <= 60 ps | **12.95 / 10.32 / 16.42** | 20.38 / 16.24 / 25.48 (23.49 / 18.94 / 29.32) |
| jitter3 | <= 200 ps | **37.12 / 30.20 / 46.53** | 58.38 / 46.99 / 72.97 (67.23 / 54.43 / 83.58) |
| walk (CFD) | <= 100 ps | 4.2 / 3.8 / 4.2 | 2.1 / 2.0 / 2.6 |
| walk_le (6 mV) | <= 700 ps | 297.9 / 264.5 / 345.5 | 363 / 335 / 414 |
| jitter9_le / jitter3_le | <= 60 / 200 ps | 21.99 / 18.73 / 28.19 ; 38.45 / 30.87 / 47.16 | 33.9 / 29.2 / 40.7 ; 59.8 / 47.9 / 74.2 |
| highpass | 1..3 MHz | 1.423 / 1.689 / 1.166 | 1.343 / 1.552 / 1.140 |
| undershoot | <= 2 % | 1.49 / 1.523 / 1.45 | 1.832 / 1.941 / 1.796 |
| offset (40 runs, rms, mc/mcff/mcss) | <= 2 mV | 1.050 / 1.042 / 1.060 | 1.155 / 1.137 / 1.176 |
| psrr | >= 40 dB | 56.01 / 58.98 / 43.8 | 53.66 / 57.23 / 42.37 |
| damping | 1.45..2.4 | 1.581 / 1.555 / 1.605 | (refchan: 0.9..1.5) |
| recovery | <= 300 ns | 126.5 / 113.5 / 144.9 | |
| linearity | <= 1 % | 0.019 / 0.025 / 0.004 | |
| headroom (MOS) | >= 0.1 V | 0.463 / 0.485 / 0.213 | 0.404 / 0.383 / 0.213 |
| jitter3_ref | <= 67.2 ps | 37.12 / 30.20 / 46.53 | |
| current_ref | <= 1.37 mA | 1.241 / 1.262 / 1.217 | |

Against refchan at 3 fC: x0.64 at tt in the schematic view (37.1 against 58.4 ps) with 11 % less
current; refchan's extracted view was x1.15 its schematic at every corner, which would put this
channel at about 43 ps (tt) and 54 ps (ss) extracted, inside 67.2 ps; not yet shown (no layout).
op checks: 180 operating points inside op_sane, none re-solved.

## sf / fs (set main's skewed corners, schematic)

`tclsh kit/tuvk.tcl run -design designs/fasttia -corners sf,fs -views schematic -producers 0 -build
/tmp/h15/bsf`: 44 PASS. sf / fs: gain 5.294 / 5.340 mV/fC, noise 0.794 / 0.805 mV, jitter9 12.98 /
12.94 ps, jitter3 37.13 / 37.14 ps, CFD walk 4.2 / 4.1 ps, undershoot 1.47 / 1.511 %, PSRR 55.93 /
55.94 dB, damping 1.576 / 1.586, current 1.241 mA (the offset row there is the systematic part only,
0.20 mV: those corners carry no mismatch).

## PVT (make's set pvt, schematic, every row but the jitter, walk and linearity benches)

`tclsh kit/tuvk.tcl run -design designs/fasttia -set pvt -views schematic -producers 0 -build build/pvt
-rows supply,current,gain,rise,noise,enc,highpass,undershoot,psrr,damping,recovery,headroom,current_ref`
(20 corners, 10 min on two cores under a machine load of about 17): 254 PASS, 6 FAIL. Every row of the
brief passes at all 20 corners, including the two refchan does not meet there (its unmet.tsv): noise
at most 0.877 mV (ss_hi_hot; refchan 1.067) and undershoot at most 1.59 % (fs_lo_cold; refchan 2.0002 %
at ff_lo_cold). Worst cells: gain 4.91 mV/fC (ss_lo_hot), rise 0.935 ns (ss_lo_hot), ENC 0.170 fC
(ss_hi_hot), high-pass 1.164-1.711 MHz, PSRR 43.8 dB (ss_lo_hot), headroom 0.182 V (ss_lo_cold),
current 1.211-1.262 mA.

**Our damping row FAILS at six hot corners**: 1.244 (ff_lo_hot), 1.265 (ff_hi_hot), 1.421-1.449
(tt_lo_hot, sf_lo_hot, sf_hi_hot, fs_lo_hot), against its 1.45 floor, while the undershoot it stands
for stays at 1.37-1.56 % there (ff_lo_hot 1.518 %). Its window came from tt scans (zeta 1.26 gave
6.9 % at tt); over temperature the gm-C zero and the TIA's poles move together, so zeta alone does not
predict the channel's undershoot. Not revised again here (the row was revised once at this
milestone): the next step is to judge what the row stands for directly (the TIA's slow pole against
the gm-C zero) or to widen the window with this PVT reason at the next milestone. The PVT run of the
jitter bench (20 decks of 3-8 min) was not run.

## Per-row yield (`tclsh kit/tuvk.tcl yield -design designs/fasttia -runs 40 -views schematic`, mcpm)

40 runs of global process variation and mismatch (870 s on two cores under load): 100 % for current
(mean 1.243 mA, sigma 0.025), gain (5.297, 0.114 mV/fC), rise, noise (0.800, 0.024 mV), ENC, high-pass
(1.439, 0.058 MHz), undershoot (1.49, 0.052 %), PSRR; offset 95 % (38 of 40 within 2 mV; mean 0.745,
sigma 0.585 mV: refchan's gm-C pair, refchan's own schematic yield 90 %). The area row is an ERROR
there too (no layout).

## Planted faults (tests/cases/faults/fasttia, `tuvk faults`: 6 caught, 62 s on two cores)

cf_small (Cf 13.5 x 6 um): undershoot 23.8 / 24.9 / 21.1 % FAIL; rf_half (Rf 12 um): damping 1.036 /
1.017 / 1.056 FAIL; q1_one_emitter (Nx 10 -> 1): noise 1.332 / 1.223 / 1.272 mV FAIL: netlist faults
judged in the schematic view. Layout faults (Magic patches, as refchan's): ring_deleted (XQ1's guard
ring's diffusion and contacts erased: guard-ring rule FAIL Xtia/XQ1, the generator's own ring does
not count), short_out_in (metal2 strap over Rf: KLayout LVS mismatch), open_n1 (the n1 track cut
between XQ1's collector and XM2: KLayout LVS mismatch). No check of the kit sees the input's shield,
so no fault plants its removal. The kit's fault copy now sits at the design's own path under src/ beside links to the
rest of the tree, so a design that names another folder's files runs its faults.

## Layout (issue 15 step 4; `make DESIGN=designs/fasttia physical`)

One Magic Tcl file per cell: `layout/fasttia.tcl` (top: refchan's top plan, designs/refchan/layout/
refchan.tcl, with this TIA in place of refchan's CSA) and `layout/fasttia_tia.tcl` (the TIA: refchan_csa's
plan with the HBT in place of its NMOS input). refchan's bias block and gm-C stage are refchan's own
cells (refchan_bias, refchan_bias_res, refchan_bias_cpt, refchan_gmc, refchan_gmc_pair), drawn from
designs/refchan/layout by reference: the kit's `draw` takes a cell's script from the layout/ folder
beside a netlist file the design names in another folder (../refchan/bias.spice, ../refchan/gmc.spice).
Kit support for the HBT (kit/README.md, "SiGe HBT"; commit b90caa6): `device` draws XQ1 with the
process kit's Magic generator `sg13g2::npn13g2` (nx = 10 from the netlist) and returns its terminals.

- **XQ1** as the generator draws it (the emitter windows upright: KLayout's LVS reads an emitter's
  width and length from its bounding box, so a device turned by 90 degrees came out we=900n le=70n
  and failed LVS), base bar above the emitter plate, collector bar below, in the generator's own
  substrate ring and a second closed ptap **guard ring** 1 um round it (`guarded {Xtia/XQ1}`: the
  rule wants a ring whose hole holds the device's whole active area, the generator's ring included).
  Both rings are joined on metal1 and the guard ring's top side rises on cut arrays to a TopMetal1
  plate over the device, which takes the emitter plate's cut arrays (metal2..TopMetal1 all along it:
  XQ1's 0.9 mA) and joins the input's guards and the vss pin.
- **Input shield**: the base strip (metal2 on the base bar, kit `npnbar`) lies between the grounded
  generator ring and the grounded emitter plate under a grounded metal3 plate tied to the emitter
  plate; its metal2 lead runs left over both rings to a collector (metal2..metal5, cut arrays) and a
  4 um metal5 run to the left edge (pin in), between grounded metal5 guards under the grounded
  TopMetal1 cover (kit `shield`), as in refchan_csa; the guard above the run, 4 um wide, carries the
  vss pin (the detector's return runs beside its input into the emitter). Parasitic C of the in net
  in the extraction: 31.05 fF.
- XQ1's collector (n1, 0.9 mA) leaves the collector bar by a 0.6 um metal2 lead down to the n1 track
  on cut arrays. XM2 in one row (32 fingers: two rows made the TIA 5 um taller and the channel 155 um
  high). XR3's vdd riser stops 0.3 um short of XM3's gate spine (its pbias stub rose through it:
  pbias-vdd short caught by both LVS). XRT's vss return rises to the channel's vss track itself
  (refchan's track order put that track lowest, where the return's via met the bias block's vss stub).
- XCPT (refchan_bias_cpt) over the TIA's load, its right edge 0.5 um inside the TIA's.

| check | result |
|---|---|
| size | 144.46 x 143.54 um (side 144.46 um <= 150: area row PASS) |
| DRC (full deck, --no_density --antenna, nothing waived) | 0 errors; guard ring PASS (Xtia/XQ1: closed ptap ring on net vss) |
| LVS | KLayout MATCH (pins and sizes; XQ1 npn13G2 we=70n le=900n Nx=10), netgen MATCH (no property errors) |
| PEX | Magic R+C 1162 nodes, 1220 R, 250 device instances -> 159 nodes, 833 R, 393 C, 42 devices (XQ1 `npn13G2 Nx=10` kept as is); .op check PASS: in 0.787 V (schematic 0.7873), vdd 1215 uA (1231), out 1.500 V |

Limit of the extracted view (kit, README "SiGe HBT"): Magic's tech connects the emitter window to no
layer, so the kit joins the emitter to its metal's net at that net's main node; the metal resistance
between XQ1's emitter and the vss pin (emitter plate, its cut arrays, TopMetal1) is not in the
netlist. A nearest-node rule picked the substrate ring's diffusion (89 ohm and more) and moved the
input by 53 mV, so it was dropped.

## Extracted view (`tclsh kit/tuvk.tcl run -design designs/fasttia -corners tt -views extracted`, then ff,ss)

Every row PASS: 23 at tt (`build/fasttia/verdicts.tsv`, 740 s on two cores), 45 at ff/ss (its own
build root from the same pex netlist, `-build /tmp/h15l/bffss`, 918 s); 180 operating points inside
op_sane, none re-solved. The windows of op_sane (written for "room for the extracted view") held:
XQ1's collector `v(xtia.n1)` and the gain node `v(xtia.n2)` are labelled in the extracted netlist
(the TIA cell gives their connection points; the kit names them `Xtia.n1`, `Xtia.n2`).

| row | limit | fasttia extracted tt / ff / ss | fasttia schematic tt / ff / ss | refchan extracted tt / ff / ss |
|---|---|---|---|---|
| current | <= 1.5 mA | 1.225 / 1.244 / 1.204 | 1.241 / 1.262 / 1.217 | 1.371 / 1.393 / 1.346 |
| gain | >= 4 mV/fC | 4.892 / 5.055 / 4.534 | 5.318 / 5.524 / 4.910 | 4.901 / 4.825 / 4.616 |
| rise | <= 1.5 ns | 0.868 / 0.780 / 0.980 | 0.828 / 0.744 / 0.935 | 1.19 / 1.087 / 1.325 |
| noise | <= 1 mV | 0.724 / 0.653 / 0.758 | 0.800 / 0.728 / 0.830 | 0.883 / 0.780 / 0.921 |
| enc | <= 0.25 fC | 0.148 / 0.129 / 0.167 | 0.150 / 0.132 / 0.169 | 0.180 / 0.162 / 0.200 |
| jitter9 | <= 60 ps | 13.34 / 10.51 / 17.05 | 12.95 / 10.32 / 16.42 | 23.49 / 18.94 / 29.32 |
| **jitter3** | <= 200 ps | **37.56 / 30.10 / 47.76** | 37.12 / 30.20 / 46.53 | **67.23 / 54.43 / 83.58** |
| walk (CFD) | <= 100 ps | 5.3 / 5.1 / 5.2 | 4.2 / 3.8 / 4.2 | |
| walk_le (6 mV) | <= 700 ps | 327.9 / 292.1 / 379.9 | 297.9 / 264.5 / 345.5 | |
| jitter9_le / jitter3_le | <= 60 / 200 ps | 23.28 / 17.30 / 25.98 ; 38.03 / 30.88 / 47.94 | 21.99 / 18.73 / 28.19 ; 38.45 / 30.87 / 47.16 | |
| highpass | 1..3 MHz | 1.249 / 1.468 / 1.033 | 1.423 / 1.689 / 1.166 | 1.183 / 1.356 / 1.011 |
| undershoot | <= 2 % | 1.431 / 1.458 / 1.399 | 1.49 / 1.523 / 1.45 | 1.76 / 1.866 / 1.768 |
| offset (the offset bench at tt/ff/ss, not the mc sets) | <= 2 mV | 0.412 / 0.377 / 0.453 | | |
| psrr | >= 40 dB | 47.01 / 44.16 / 55.91 | 56.01 / 58.98 / 43.8 | 52.29 / 47.89 / 47.84 |
| damping | 1.45..2.4 | 1.597 / 1.553 / 1.631 | 1.581 / 1.555 / 1.605 | |
| recovery | <= 300 ns | 138.2 / 122.7 / 158.5 | 126.5 / 113.5 / 144.9 | |
| linearity | <= 1 % | 0.0076 / 0.0124 / 0.0161 | 0.019 / 0.025 / 0.004 | |
| headroom (MOS) | >= 0.1 V | 0.463 / 0.485 / 0.214 | 0.463 / 0.485 / 0.213 | |
| jitter3_ref | <= 67.2 ps | 37.56 / 30.10 / 47.76 | 37.12 / 30.20 / 46.53 | |
| current_ref | <= 1.37 mA | 1.225 / 1.244 / 1.204 | 1.241 / 1.262 / 1.217 | |
| area | <= 150 um side | 144.5 (layout) | | 148.2 |

**Jitter at 3 fC against refchan's extracted 67.2 ps (tt): 37.56 ps, x0.56** (ff x0.55, ss x0.57),
with 11 % less current (1.225 against 1.371 mA). The extracted view moved this channel's jitter by
+1 % at tt (refchan's by +15 %): the gain fell 8 % (refchan's 9 %), the output noise fell 9 % with it.
The schematic-based estimate above (x1.15: 43 ps at tt) did not happen. What moved most: PSRR at
tt 56.0 -> 47.0 dB and at ff 59.0 -> 44.2 dB (ss 43.8 -> 55.9), still >= 40 dB; not analysed here
(refchan's moved 53.7 -> 52.3 at tt). Caveat (above): the metal resistance between XQ1's emitter and
the vss pin is not in the extracted netlist, which makes the extracted gm a little too high.

## Not done

- A check of the input's shield (no kit rule sees it, so no planted fault of it).
- The jitter, walk and linearity rows at the PVT corners (not run; the rest above), the per-row yield
  in the extracted view, the datasheet.
- The side-by-side page `compare.md` (step 5) is written from this run by `tclsh
  designs/fasttia/compare.tcl`, in the schematic view only (refchan's cells from its committed
  datasheet, both views); not rewritten with the extracted view here.

## CI cost on two cores (taskset -c 5,6; the machine's load average was 15-19 on 8 cores throughout)

`make DESIGN=designs/fasttia signoff-test`: 797 s (the three jitter decks 298 / 302 / 464 s of the
1309 deck-seconds; the gain deck 11.7 s at tt). `make DESIGN=designs/fasttia faults`: 56 s (26-29 s in
lighter moments). Per deck this channel costs what refchan does: refchan's gain deck 9.9 s against
11.9 s here at the same moment; the tt jitter deck took 162 s here with one other deck beside it,
refchan's schematic jitter decks 98-113 s in BENCHMARK.md (unloaded). The HBT's self-heating node
costs little (gain deck 11.9 s with it, 10.6 s without). So the schematic sign-off should take about
5-6 min unloaded; the extracted view adds refchan-like extracted jitter decks (478-535 s each there):
here the tt extracted run took 740 s on two cores (13 decks, the jitter deck most of it, with the
ff/ss run's two jitter decks started beside it for its last 6 min). `make DESIGN=designs/fasttia
physical` (layout, DRC, LVS, PEX): 53 s on two cores (68 s with the kit's tests beside it). The kit's
HBT tests (tests/phys/run.tcl hbt-1, hbt-2 on tests/cases/designs/hbtcell) add 25 s to `make
phys-test`. `tuvk faults` with the three layout faults: 62 s on two cores (the three netlist faults
alone: 18 s at the same moment).
