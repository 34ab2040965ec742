# refchan, issue 12: the brief's figures as limits, headroom, the rows a critically damped channel implies

Sections, newest first: the datasheet's run (two kit changes, no circuit change), then XM1 at 80 fingers (the undershoot met at every PVT corner; the
noise still not), then the PVT analysis that led to it (why noise and undershoot missed, the levers
measured), then the rows added and the earlier circuit changes, the layout and the extracted view, the
schematic redesign, and the first milestone (history: its two revised rows are no longer revised;
spec.tsv carries the brief's figures). The figures of the first section were printed from its commit:
`tclsh kit/tuvk.tcl run -design designs/refchan -set test -runs 40` (tt/ff/ss, schematic and
extracted), `-corners sf,fs` (both views), the PVT run `-set pvt -views schematic -producers 0 -build
build/pvt` (20 corners) and `make DESIGN=designs/refchan faults`; the older sections' figures are
those of their own commits.

## The datasheet's run: the kit's sparse supply extraction and the faster jitter bench

`datasheet.md` was written by `make` after two kit changes that came with this circuit (no circuit
change): (1) the extraction keeps a supply net's inner nodes of degree 3 and more and shorts its
resistances only below 0.1 Ω (kit/README.md, PEX rule 4): the netlist went from 163 nodes and 921 R to 294
and 419, every extracted transient about 1.3–1.5× faster, and the figures closer to the unreduced netlist
(measured on the previous circuit, XM1 at 96 fingers, tt extracted, old rule → new rule, unreduced:
high-pass 1.183 → 1.184 MHz, 1.186; PSRR 52.29 → 52.21 dB, 52.21; headroom 0.3728 → 0.3720 V, 0.3698;
noise 0.883 → 0.888 mV from the supply path's ohms); on this circuit tt extracted noise 0.891 → 0.895 mV; (2) the jitter bench's pairs come every 50 ns instead of 100 (benches/jitter.spice):
its deck time about halved. The jitter rows moved by their statistics, not by the bench: an 80-pair
sigma has an 8 % spread, and the same seed now draws another noise sequence. At ss in the schematic over
seeds 1–4, jitter at 3 fC was 73.0 / 81.8 / 78.3 / 85.2 ps with the old bench and 83.1 / 80.7 / 77.9 /
81.8 ps with the new one; leading-edge jitter at 9 fC 40.7 / 44.0 / 45.3 / 44.7 and 46.3 / 46.2 / 39.6 /
45.4 ps: the committed seed-1 figures had been on the low side. In the datasheet (tt / ff / ss,
schematic ; extracted): jitter at 3 fC 64.6 / 51.1 / 82.9 ; 76.2 / 60.5 / 96.2 ps (limit 200),
leading-edge jitter at 9 fC 40.2 / 33.3 / 46.0 ; 43.0 / 34.5 / 48.1 ps (limit 60; PVT worst 47.3 ps at
ss_hi_hot, schematic), at 3 fC 65.8 / 52.1 / 82.9 ; 76.5 / 60.6 / 96.0 ps.

## XM1 at 80 fingers: the undershoot met at every PVT corner (the noise not yet)

What changed (schematic and layout): XM1 96 → 80 fingers (two rows of 40), RL 7.5 → 7.2 µm, XRT 131 →
125 µm, XCPT 56 × 20 → 52.5 × 21.4 µm (the same 1.7 pF; 56 µm of MIM no longer fit over the narrower
CSA), and in the top cell's layout XRT's vss return now rises in metal3 to the bias block's vss bus line
(the bus reaches down only to the channel's vss track, whose height follows the track order, which the
narrower CSA changed: the first extraction left XRT's vss end open, LVS caught it). Layout 144.5 ×
147.7 µm (was 148.2 µm on a side), DRC 0, LVS match in KLayout and netgen, PEX .op pass.

Why (the analysis in the next section): the undershoot at ff_lo_cold is 2π·f_hp·(area/peak) less what the
restorer's second pole loses; with the high-pass spread (×1.385) fixed by the extracted ss floor, only the
undershoot per MHz of corner could move. A lighter input (Cin 7.58 → 7.34 pF at tt, and M1's gate-drain
capacitance) makes the CSA faster (ngspice wn at ff_lo_cold 6.47 → 6.61 × 10⁸ rad/s, +2.1 %) and its pulse
shorter for the same noise charge (ENC 0.196 → 0.197 fC at ss_hi_hot: the input sits near its capacitive
optimum): undershoot per MHz at ff_lo_cold 1.269 → 1.228 %/MHz (−3.2 %). The hand model does not see
this: with gm1 −5.6 % and Cin −3.3 % its wn falls 1.2 % (it has no M1 gate-drain capacitance and takes n1
as AC ground, hand_notes.tsv); ngspice is taken. RL −4 % takes back the gain the faster CSA added
(ss_hi_hot 5.56 → 5.43 mV/fC) and lowers the loop gain A2 = RL/(Rs + 1/gm6) of the restorer; XRT −4.6 %
(PTAT tail +4.8 %) re-centres the high-pass corner at the ss floor (schematic ss 1.143 MHz, extracted
1.012 MHz, as before).

Every row (set test: schematic and extracted at tt / ff / ss, the offset at mc / mcff / mcss with 40
runs; PVT: make's run, 20 corners, schematic; margin in the row's unit):

| row | limit | schematic tt / ff / ss | extracted tt / ff / ss | PVT worst (schematic), cells passing |
|---|---|---|---|---|
| supply | 2.97..3.63 V | 3.3 / 3.63 / 2.97 | 3.3 / 3.63 / 2.97 | 2.97 tt_lo_cold (margin 0), 20/20 |
| current | <=1.5 mA | 1.391 / 1.415 / 1.362 | 1.372 / 1.393 / 1.345 | 1.415 ff_hi_cold (margin 0.0848), 20/20 |
| gain | >=4 mV/fC | 5.375 / 5.347 / 5.015 | 4.928 / 4.878 / 4.592 | 4.615 ff_lo_hot (margin 0.615), 20/20 |
| rise | <=1.5 ns | 1.055 / 0.9582 / 1.183 | 1.179 / 1.078 / 1.312 | 1.183 ss_lo_hot (margin 0.317), 20/20 |
| noise | <=1 mV | 0.9603 / 0.8564 / 0.9924 | 0.891 / 0.7898 / 0.9208 | 1.073 ss_hi_hot (margin -0.0735), 16/20 |
| enc | <=0.25 fC | 0.1787 / 0.1602 / 0.1979 | 0.1808 / 0.1619 / 0.2005 | 0.206 ff_hi_hot (margin 0.044), 20/20 |
| jitter9 | <=60 ps | 20.38 / 16.26 / 25.4 | 23.52 / 18.95 / 29.07 | 25.4 ss_lo_hot (margin 34.6), 20/20 |
| jitter3 | <=200 ps | 58.4 / 46.95 / 72.88 | 66.95 / 54.14 / 83.07 | 72.88 ss_lo_hot (margin 127), 20/20 |
| walk | <=100 ps | 2.2 / 2.1 / 2.8 | 2.5 / 2.5 / 3.3 | 3.2 ss_lo_cold (margin 96.8), 20/20 |
| highpass | 1..3 MHz | 1.347 / 1.556 / 1.143 | 1.184 / 1.356 / 1.012 | 1.141 ss_hi_hot (margin 0.141), 20/20 |
| undershoot | <=2 % | 1.778 / 1.846 / 1.759 | 1.695 / 1.762 / 1.722 | 1.923 ff_lo_cold (margin 0.0772), 20/20 |
| offset | <=2 mV | 1.154 / 1.137 / 1.175 | 1.153 / 1.142 / 1.169 | 1.175 mcss (margin 0.825), 3/3 |
| psrr | >=40 dB | 54.1 / 57.46 / 42.87 | 48.94 / 45.76 / 51.7 | 42.87 ss_lo_hot (margin 2.87), 20/20 |
| area | <=150 um | 147.7 (layout) |  |  |
| damping | 0.9..1.5 1 | 1.116 / 1.084 / 1.157 | 1.053 / 1.007 / 1.112 | 0.9454 ff_lo_hot (margin 0.0454), 20/20 |
| recovery | <=300 ns | 148.2 / 134 / 169.4 | 166.3 / 150.1 / 189.9 | 169.4 ss_lo_hot (margin 131), 20/20 |
| walk_le | <=700 ps | 360.1 / 331.8 / 412.8 | 421.1 / 390.9 / 482.6 | 412.8 ss_lo_hot (margin 287), 20/20 |
| jitter9_le | <=60 ps | 34.14 / 29.36 / 40.37 | 37.63 / 29.54 / 43.12 | 40.91 ss_hi_hot (margin 19.1), 20/20 |
| jitter3_le | <=200 ps | 59.94 / 48.11 / 74 | 68.22 / 54.86 / 83.4 | 74 ss_lo_hot (margin 126), 20/20 |
| linearity | <=1 % | 0.03688 / 0.0439 / 0.004534 | 0.02997 / 0.03546 / 0.01781 | 0.04986 ff_hi_hot (margin 0.95), 20/20 |
| headroom | >=0.1 V | 0.4003 / 0.3791 / 0.206 | 0.3693 / 0.3475 / 0.2078 | 0.206 ss_lo_hot (margin 0.106), 20/20 |

sf / fs (`-corners sf,fs`, schematic ; extracted): noise 0.960 / 0.960 ; 0.891 / 0.890 mV, undershoot
1.775 / 1.782 ; 1.672 / 1.700 %, high-pass 1.343 / 1.350 ; 1.180 / 1.186 MHz, gain 5.367 / 5.377 ; 4.920 /
4.930 mV/fC, damping 1.109 / 1.122 ; 1.048 / 1.059, PSRR 54.3 / 53.9 ; 49.0 / 48.9 dB, headroom 0.399 /
0.391 ; 0.368 / 0.369 V.

Margins (worst cell): undershoot 3.9 % (PVT ff_lo_cold 1.923 %; was −0.01 %), extracted ss high-pass 1.2 %
(1.012 MHz), extracted ff damping 0.7 % (1.007; was 1.026: the faster CSA is less damped, PVT schematic
ff_lo_hot 0.945), schematic ss noise 0.8 % (0.9924 mV), PSRR 7 % (ss 42.87 dB). Noise at 3.63 V and 85 °C
still misses (1.033–1.073 mV at tt/ss/sf/fs_hi_hot, unmet.tsv): the gain spread × ENC bound of the next
section, 8 % over, is a circuit change (XM3's headroom at 2.97 V; a gm-C gain set by a resistor ratio;
Cc deeper in accumulation for the high-pass spread, which would also give the undershoot room for a
lower noise pole). Faults (`make faults`): 7 caught, 0 slipped through; Rf at half length fails the damping
row (zeta 0.748 / 0.730 / 0.777 at tt / ff / ss). `tclsh tests/run.tcl` 84 passed, `tclsh tests/phys/run.tcl`
17 passed. Not run: the 500-run yield (`make mc-full`).

## PVT analysis: why noise and undershoot missed at the PVT corners (on the circuit before XM1 at 80 fingers)

Printed in worktree `refchan-pvt` from the committed circuit: `tuvk run -corners ss_hi_hot,tt_hi_hot,ss_lo_hot,ff_lo_hot,ff_lo_cold,ff_hi_cold,tt
-views schematic -rows noise,enc,gain,undershoot,highpass,rise,damping,current`, `tuvk hand -corners ss_lo_hot,ss_hi_hot,ff_lo_cold,ff_lo_hot`,
and hand-made decks of the same netlists (`.op` device values, `.noise` with `pts_per_summary 1`, the 9 fC pulse at csa_out and out).
Every figure of this section is of the circuit before the change of the section above (XM1 96 fingers, RL
7.5 µm, XRT 131 µm).

**Why the gain rises with the supply** (ss, 85 °C, 2.97 → 3.63 V; ngspice: gain 5.057 → 5.444 mV/fC, +7.7 %).
The CSA's peak at csa_out rises 3.108 → 3.278 mV/fC (+5.5 %), the gm-C stage's gain 1.627 → 1.661 (+2.1 %).
n2 sits at csa_out + Vgs4 ≈ 1.56 V whatever the supply, so the whole supply step lands on the load XM3:
Vds 0.749 → 1.406 V against Vdsat 0.441 / 0.444 V, gds 71.3 → 18.2 µS (ro3 14.0 → 55.0 kΩ). With its source
resistor (XR3 633 Ω at res_wcs, gm3 3.10 / 3.22 mS) the load is ro3(1 + gm3 R3) + R3 = 42.2 → 167.8 kΩ, in
parallel with the cascode's (1 + gm2 ro2) ro1 = 109.6 / 106.5 kΩ: RD 30.5 → 65.2 kΩ, open-loop gain
A0 = gm1 RD 445 → 969 (gm1 14.60 → 14.86 mS: M1's current 1.033 → 1.059 mA follows XM3's ro). The charge
lands on Cf + Cin/(1 + A0) (Cin 7.50 pF, Cf 201.5 fF at ss): 218.3 → 209.2 fF, hand **+4.3 %**, with
sqrt(gm1) in 1/tau **+5.3 %** against ngspice **+5.5 %** at csa_out. (The kit's hand model takes RD = ro3 ‖ Rcasc
without the degeneration: +2.1 %, ngspice in the same deck +4.7 %.) The stage: RL ‖ ro(XMP) with XMP's gds
10.6 → 3.3 µS, hand +3.1 %, ngspice +2.1 %. A longer XM3 at the same W/L keeps Vdsat and barely moves this
(earlier section); a wider XM3 (3u/0.75u, lower Vdsat) raised M1's current to 1.22 mA and lowered ro3.

**Why that decides the noise row.** Output noise power at ss_hi_hot (1.067 mV): M1 72.7 % (channel 55.5 %,
induced gate 15.4 %, gate resistance 0.7 %, flicker 0.6 %), the CSA load 9.9 % (XR3 7.6 %, XM3 2.3 %), Rf 2.9 %,
M2 2.0 %, M4 1.1 %, the gm-C stage 12.3 % (XM6 3.4, XMP 2.4, RL 2.1, Rz 1.9, XRP 1.3, Rs 1.2 %). The noise in
volts is gain × ENC, and the gain floor is set elsewhere: the lowest gain is ff_lo_hot (4.586 mV/fC, about
4.17 extracted at ×0.91), the highest ss_hi_hot (5.444): max/min **1.187**, of which the CSA gives 1.01
(3.278 / 3.244) and the gm-C stage **1.175** (1.661 / 1.414). That stage's high-frequency gain is
RL/(Rz‖Rs + 1/gm6) with 1/gm6 (560–590 Ω) 69 % of the degeneration, so RL's ±10 % (res_wcs with ss) is
only partly cancelled: hand 4196/(290 + 582) against 3433/(238 + 560) = 1.12, ngspice 1.175 (the rest: the
out node's RL·Cout pole, XMA1's 72 µm² gate sits on out). Bound: with the schematic gain floor at 4.53 mV/fC
(4.12 extracted, 3 % over the row) noise_max ≥ 4.53 × 1.187 × 0.196 fC = **1.05 mV**; 0.97 mV (3 % margin)
needs gain spread × ENC 8 % lower.

**Why the undershoot peaks at ff_lo_cold.** The high-pass corner f = A2·Gm/(2π Cg) is highest there
(`.op`, ff_lo_cold against ss_hi_hot): pair Gm 11.76 against 9.65 µS (×1.22: the PTAT tail's 1/RT, RT at
−10 %), Cc 0.972 against 1.156 pF (×1.19: Cc sits 0.67 V against 0.86 V deep in accumulation, on the
steep part of its C–V), A2 = RL/(Rs + 1/gm6) 1.25 against 1.24: hand ×1.46, ngspice 1.576 / 1.138 = ×1.385.
The temperature alone (ff, −30 against 85 °C): Gm ×1.03, Cc ×1.107, A2 ×1.04 (gm6 2.22 against 1.79 mS):
hand ×1.18, ngspice ×1.14. The undershoot is the first-order 2π·f·(area/peak) less what decays while the
restorer's second pole (the NMOS mirror node da, XMA3/XMA4 20 µm long) delays it: area/peak of the 9 fC
pulse (20–60 ns) 2.18 ns at ff_lo_cold (the shortest pulse of the four), hand 2π × 1.576 MHz × 2.18 ns =
**2.16 %**, ngspice **2.00 %** (ratio 0.93; ff_lo_hot 2.18 / 1.94 %, tt 2.07 / 1.83 %, ss_hi_hot 1.98 / 1.69 %,
ratio 0.85–0.89: at cold the mirror pole is fastest and least of the undershoot is lost). Bound: with the
extracted ss corner ≥ 1.03 MHz (3 % margin, extracted ×0.887 of schematic) the schematic ss corner is ≥ 1.16
MHz and ff_lo_cold at ×1.385 undershoots 1.27 %/MHz × 1.61 MHz = 2.04 %; 1.94 % needs the spread or the
undershoot per MHz 5 % lower.

**Cc's C–V (the high-pass spread's lever).** Cgg of the 20 × 10u/2u accumulation PMOS (pF) against the
voltage g − csa_out, at ff −30 / ff 85 / tt 27 / ss −30 / ss 85 °C:

| V | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 | 1.6 |
|---|---|---|---|---|---|---|
| ff −30 | 0.925 | 1.086 | 1.299 | 1.487 | 1.646 | 1.738 |
| ff 85 | 0.981 | 1.153 | 1.337 | 1.495 | 1.619 | 1.703 |
| tt 27 | 0.941 | 1.103 | 1.285 | 1.444 | 1.574 | 1.656 |
| ss −30 | 0.906 | 1.055 | 1.238 | 1.395 | 1.533 | 1.614 |
| ss 85 | 0.957 | 1.111 | 1.267 | 1.401 | 1.509 | 1.582 |

At 1.2 V and above Cc is flat in temperature and ff sits 6.5 % over ss (thin oxide), against the 1/RT
spread; at today's 0.67–0.86 V it moves the wrong way. g − csa_out = s6 + Vgs6 − Vgs1: Rs at 5 kΩ (s6 ≈ 1 V)
gave 1.21–1.54 V, Cc 1.045–1.095 pF over the six corners and a high-pass spread ×1.32 (variant C2 below),
but the stage then needs its gain and pulse shape re-designed (XM6's Vds, the out pole).

**Levers measured** (schematic, the seven corners above; each row one change against the committed circuit;
noise and undershoot the worst of the seven; the figures of merit noise_max/gain_min and
undershoot_max/highpass_min are what a re-centred RL and XRT would leave):

| variant | noise max (mV) | undershoot max (%) | gain min (mV/fC) | high-pass (MHz), spread | rise max (ns) | damping min |
|---|---|---|---|---|---|---|
| committed | 1.067 ss_hi_hot | 2.000 ff_lo_cold | 4.586 ff_lo_hot | 1.138–1.576, ×1.385 | 1.194 | 0.963 |
| XM1 m 96 → 80 | 1.092 | 1.942 ff_lo_cold | 4.733 | 1.145–1.582, ×1.382 | 1.193 | 0.945 |
| XM1 m 96 → 64 | 1.122 | 2.340 ff_lo_hot | 4.870 | 1.155–1.591, ×1.377 | 1.197 | 0.924 |
| XM6 m 4 → 8 | 1.041 | 2.080 ff_lo_cold | 4.491 | 1.179–1.603, ×1.360 | 1.209 | 0.950 |
| Rz 294 → 600 Ω (4u × 9u) | 0.974 | 2.070 ff_lo_cold | 4.453 | 1.139–1.576, ×1.384 | 1.279 | 0.963 |
| Cs 26.9 → 29 µm | 1.125 | 2.589 ff_lo_hot | 4.887 | unchanged | 1.213 | 0.963 |
| Cs 26.9 → 25 µm | 1.011 | 2.131 ff_lo_cold | 4.306 | unchanged | 1.177 | 0.963 |
| XM1 80 + Rz 600 Ω | 0.997 | 2.601 ff_lo_hot | 4.594 | 1.146–1.583 | 1.278 | 0.945 |
| XM4 m 8 → 16 | 0.995 | 2.197 ff_lo_hot | 4.353 | unchanged | 1.278 | **0.886** |
| C1: Rs 3.8k, Rz 600, Cs 21.7, RL 9.6u | 0.882 | 1.732 ff_lo_cold | 3.886 | 0.898–1.220, ×1.358 | 1.245 | 0.963 |
| C2: Rs 5.1k, Rz 600, Cs 19.2, RL 13u, Cc m 14, XRT 110u | 0.799 | 2.535 ff_lo_cold | 3.635 | 1.226–1.618, ×1.320 | 1.253 | 0.964 |
| C4: Rs 5.1k, Cs 19.6, Cc m 12, XRT 100u | 0.718 | 1.515 ff_lo_hot | 2.796 | 0.947–1.256, ×1.326 | 1.068 | 0.964 |

noise_max/gain_min (fC-like, lower is better; 0.214 reaches 0.97 mV at 4.53 mV/fC): committed 0.233, XM1 80
0.231, Rz 600 Ω 0.219, XM1 80 + Rz 0.217, C1 0.227, C4 0.257. undershoot_max × 1.14 MHz / highpass_min (%,
the undershoot once the ss corner is re-centred at 1.14 MHz; 1.94 is the aim): committed 2.00, XM1 80 1.93,
Rz 600 Ω 2.07, C1 2.20, C4 1.82. Each sizing lever buys one row with the other: the noise pole (Rz) widens the
pulse, a shorter pulse (Rs·Cs, C4) raises the ENC, the PZ balance (Cs) trades the cold corners' slow tail for
the hot corners' lobe. Meeting both with margin needs a circuit change, in this order: (1) the gm-C stage
biased so that Cc sits ≥ 1.2 V in accumulation (high-pass spread ×1.32 or less) with its gain restored
without a slower out pole; (2) a gain that does not follow RL's corner (a stage gain set by a resistor ratio:
1/gm6 small against Rz‖Rs) and an XM3 with headroom at 2.97 V (the supply's +7.7 %); (3) XM1 at 80 fingers
(−3.5 % undershoot for the same ENC, damping 0.945 at ff_lo_hot). The layout has to follow each. Over all 25 corners (set pvt and tt/ff/ss/sf/fs, schematic): XM1 80 with RL 7.3 µm gave noise 1.080 mV, undershoot 1.885 %, gain min 4.656 mV/fC, ss high-pass 1.121 MHz; with Rz 4 × 7 µm and Cs 26 µm added, noise 1.002 mV and undershoot 1.981 % (gain min 4.461 mV/fC, ss high-pass 1.121 MHz: under 1 MHz extracted): both rows at zero margin, not taken. XM1 80 with RL 7.2 µm and XRT 125 µm is the section above.

## Rows the brief implies (spec.tsv gives each limit's reason)

| row | limit | schematic tt / ff / ss | extracted tt / ff / ss | PVT worst (schematic) |
|---|---|---|---|---|
| damping (CSA zeta, AC at csa_out) | 0.9–1.5 | 1.132 / 1.104 / 1.167 | 1.067 / 1.026 / 1.120 | 0.963 ff_lo_hot, 1.324 ss_hi_cold |
| recovery after 10 fC (within 1 % of amplitude) | ≤ 300 ns | 153 / 140 / 175 | 172 / 157 / 193 | |
| leading-edge walk 3–10 fC at 6 mV | ≤ 700 ps | 363 / 335 / 414 | 426 / 396 / 485 | |
| leading-edge jitter 9 fC at 6 mV | ≤ 60 ps | 33.9 / 29.2 / 40.7 | 37.4 / 29.5 / 43.4 | |
| leading-edge jitter 3 fC at 6 mV | ≤ 200 ps | 59.8 / 47.9 / 74.2 | 68.3 / 55.0 / 83.9 | |
| gain linearity 3–10 fC | ≤ 1 % | 0.037 / 0.042 / 0.002 | 0.030 / 0.034 / 0.011 | |
| headroom (min Vds − Vdsat, every MOS) | ≥ 0.1 V | 0.404 / 0.383 / 0.213 | 0.373 / 0.351 / 0.215 | |

The fixed threshold of the leading-edge rows is 6 mV past the baseline (6 σ of the 1 mV noise
row; half of the 3 fC pulse at the 4 mV/fC floor): at 9 fC the jitter there is 1.7× the
half-amplitude figure (33.9 against 20.4 ps at tt), at 3 fC the same (the threshold sits near half
of that pulse). The planted fault `rf_half` (Rf at half length) gives zeta 0.76 / 0.75 / 0.78 and
fails the damping row at every corner of the sign-off.

## The last circuit change: Cf and Cs together (PVT damping)

The PVT run put the CSA at zeta 0.857 at ff and 85 °C (10 × 10 µm Cf): gm1 falls with
temperature and zeta with it (×0.89 from −30 to 85 °C at every process corner). Cf raises zeta
(eq. 3.21: the Rf·Cf·(1 + G0) term of the numerator); alone, 11 × 11 µm broke the pole-zero
cancellation (undershoot at ff_lo_cold 2.03 → 2.14 %). With Cs scaled by the same 1.21 (24.5 → 26.9 µm,
Rs·Cs = Rf·Cf kept) the gain did not move (tt 5.347 → 5.365 mV/fC), the rise shortened (1.081 →
1.064 ns), the undershoot at ff fell (1.964 → 1.941 %) and zeta rose ×1.14 (PVT minimum 0.963);
the output noise rose 1.3 % (ss 0.983 → 0.993 mV). The layout follows the schematic sizes:
148.2 µm on a side, DRC, LVS and PEX clean.

## The brief's rows at tt / ff / ss (schematic ; extracted)

noise 0.952 / 0.845 / 0.993 ; 0.883 / 0.780 / 0.921 mV; undershoot 1.832 / 1.941 / 1.796 ;
1.760 / 1.866 / 1.768 %; gain 5.365 / 5.310 / 5.057 ; 4.901 / 4.825 / 4.616 mV/fC; rise 1.064 /
0.966 / 1.194 ; 1.190 / 1.087 / 1.325 ns; high-pass 1.343 / 1.552 / 1.140 ; 1.183 / 1.356 / 1.011
MHz; PSRR 53.7 / 57.2 / 42.4 ; 52.3 / 47.9 / 47.8 dB; current 1.390 / 1.415 / 1.363 ; 1.371 /
1.393 / 1.346 mA; jitter 9 fC 20.4 / 16.2 / 25.5 ; 23.5 / 18.9 / 29.3 ps; 3 fC 58.4 / 47.0 / 73.0 ;
67.2 / 54.4 / 83.6 ps; CFD walk ≤ 3.0 ps; offset (40 runs, rms) 1.155 / 1.137 / 1.176 ; 1.144 /
1.122 / 1.171 mV (500 runs: 1.101 / 1.082 / 1.126 ; 1.189 / 1.164 / 1.218 mV, every run within
−2.8…+3.5 mV in the extracted view, 4 of 1500 extracted operating points re-solved by route 3).
Every row passes at tt, ff and ss in both views; the thinnest margins are the extracted high-pass
corner at ss (1.1 %) and the schematic noise at ss (0.7 %).

## Not yet met: the PVT run (unmet.tsv)

`make` runs every bench at the 20 corners of set pvt in the schematic view. Two figures of the
brief miss there, so refchan is not signed off: the output noise at 3.63 V and 85 °C (1.023–1.067
mV at tt/ss/sf/fs_hi_hot; the noise in charge rises ×1.27 from −30 to 85 °C while the gain rises
4–8 % with the supply, and the lowest gain, ff_lo_hot, leaves no room to lower it) and the
undershoot at ff, 2.97 V, −30 °C (2.0002 %, the high-pass corner there 1.576 MHz while the
extracted ss corner sits at 1.011 MHz). The next levers: the supply dependence of the CSA's gain
(a 3u/1.5u PMOS load barely changed it), and the high-pass spread (×1.39 over PVT: the PTAT
resistor's ±10 % and the accumulation Cc's ±7 %). PVT in the extracted view is not run.

## Layout and the extracted view (issue 12, layout)

Every figure in this section was printed in this worktree by `make DESIGN=designs/refchan physical`
and `tclsh kit/tuvk.tcl run -design designs/refchan -corners tt,ff,ss -views schematic,extracted`.

Floor plan, 147.2 x 146.7 um (was 137.5 um on a side): the CSA along the bottom (XM1 in two rows
of 48 fingers, XR3 flat above XM3); above it the channel of metal4 tracks (bottom up vss,
csa_out, vcas, ibias, vref, pbias, vdd, ptat), and under the tracks a strip of the bias block's
five long rppd (XRT, XRP0, XRP1, XRF, XRV, new leaf cell refchan_bias_res); above the channel the
bias block (two NMOS rows, the PMOS row, XCFM, XCF over them, XCC) and the gm-C stage (Cc as a
three-row PMOS left of the pair, Rz/Rs beside XM6, XRP/RL beside XMP, Cs over both rows).
DRC 0 errors (full deck, nothing waived), guard ring closed on vss, LVS match in KLayout and
netgen, PEX .op check pass (vdd 1361 uA extracted against 1380 uA schematic).

What the first extraction showed, and what was done (extracted, tt unless named):

1. PSRR 33.0 / 33.1 / 34.4 dB (tt/ff/ss; schematic 46). ptat, the PTAT core's PMOS gate line
   (and XMAT's), must follow vdd like pbias, and the beta multiplier's loop amplifies its error:
   in the schematic, 40 fF from ptat to vss alone takes PSRR (tt) from 46.2 to 35.4 dB; the layout
   had 39 fF of it (the long track to the gm-C stage beside vref and ibias). Layout: ptat's
   tracks and bus lines moved beside vdd and pbias. **Schematic change: XCPT, cap_cmim 56 x 20 um
   (1686 fF extracted) from ptat to vdd**, drawn over the CSA's load (no substrate area; leaf cell
   refchan_bias_cpt): with 1.2 pF there, 40 fF on ptat cost 2.0 dB instead of 10.8 (schematic,
   tt, a hand-made PSRR deck). PSRR now
   52.27 / 47.89 / 47.84 dB extracted, 53.68 / 57.27 / 42.36 dB schematic.
2. A single via is 20 ohm in this extraction. Paths that carry current or set a gain were cut
   arrays or moved: XR3's ends (s3 and vdd paths were 26 ohm each against XR3's 575: -5 % of
   channel current), the gm-C stage's s6 and sz (Rz/Rs were on bus lines: 112-127 ohm against Rz's
   309), XRP and RL beside XMP, n1 (54 -> 31 ohm; CSA damping at ff 0.899 -> 0.910).
3. Supply drops between the PTAT core and its mirror XMAT (weak inversion: 1 mV is about 3 % of
   tail current): the vdd pin moved to the channel track's right end beside the CSA's 2 um vdd
   stub, XMP's 200 uA taken to the vdd bus apart from XMAT's source, XRT's vss end taken back on
   metal2 to the bias block's vss bus (kelvin) instead of the channel track.
4. High-pass corner: 1.086 / 1.227 / 0.939 MHz extracted after 1. and 2. against 1.32 / 1.525 /
   1.121 schematic. Of the 11 % still missing at ss after the layout fixes (0.994 MHz), parasitic
   capacitance is most: g to csa_out 72 fF (Cc's gate poly and metal over its own csa_out n-well,
   7 % of Cc) and the mirror node da's 53 fF to the substrate; removing either in the extracted
   netlist raises the ss corner 4 % and the ff undershoot as much (the corner and the undershoot
   move together). **Schematic change: XRT 135 -> 131 um** (3 % more PTAT current): the smallest
   step that puts the extracted ss corner over 1 MHz while the schematic's ff undershoot stays
   under 2 %.

Extracted (tt / ff / ss): current 1.371 / 1.393 / 1.346 mA; gain 4.873 / 4.767 / 4.601 mV/fC;
rise 1.21 / 1.106 / 1.345 ns; noise 0.8689 / 0.7616 / 0.9101 mV (ENC 0.1783 / 0.1598 / 0.1978 fC);
high-pass 1.184 / 1.357 / 1.012 MHz; undershoot 1.773 / 1.885 / 1.776 %; PSRR 52.27 / 47.89 / 47.84
dB; damping 0.9392 / 0.9098 / 0.9859; headroom 0.3728 / 0.351 / 0.2146 V; recovery 172 / 158.2 /
195.9 ns; leading-edge walk 430.3 / 402.1 / 489.2 ps; linearity 0.02728 / 0.0319 / 0.019 %.

Extracted jitter (tt / ff / ss): jitter9 23.76 / 19.04 / 29.51 ps, jitter3 67.84 / 54.88 / 84.22
ps, jitter9_le 37.28 / 29.11 / 43.39 ps, jitter3_le 68.47 / 55.13 / 84.15 ps. Offset, 40 Monte
Carlo runs (mc / mcff / mcss): extracted rms 1.09 / 1.064 / 1.122 mV, schematic 1.155 / 1.137 /
1.176 mV.

Schematic with XCPT and XRT 131 um (tt / ff / ss): current 1.39 / 1.415 / 1.363 mA; gain 5.347 /
5.257 / 5.051 mV/fC; rise 1.081 / 0.9811 / 1.212 ns; noise 0.9391 / 0.8281 / 0.9828 mV; high-pass
1.345 / 1.554 / 1.142 MHz; undershoot 1.835 / 1.964 / 1.809 %; PSRR 53.68 / 57.27 / 42.36 dB;
damping 0.9954 / 0.9797 / 1.026; headroom 0.4043 / 0.383 / 0.2134 V.

sf / fs (`-corners sf,fs`, both views): extracted noise 0.8692 / 0.8673 mV, undershoot 1.758 /
1.792 %, high-pass 1.18 / 1.187 MHz, PSRR 52.35 / 52.22 dB, damping 0.9334 / 0.9454, gain 4.872 /
4.868 mV/fC; schematic noise 0.9395 / 0.9377 mV, undershoot 1.832 / 1.843 %. Noise and undershoot
now pass at every corner of set main in both views: removed from unmet.tsv.

Thin margins left: extracted high-pass at ss 1.012 MHz (1.2 %), schematic undershoot at ff
1.964 % (1.8 %), extracted damping at ff 0.9098 (1.1 %), schematic noise at ss 0.9828 mV (1.7 %).

## What changed and why (hand figure beside ngspice)

1. **PMOS mirror at a sane overdrive, degenerated.** The 1u/4u units ran at 1.66 V of overdrive
   (hand: square law, W/L 0.25 at 10 uA), so at ss (2.97 V) the CSA load XM3 had 0.24 V over
   Vdsat, its output resistance fell from 71 to 24 kOhm (hand model R_D) and the CSA peak gain
   from 3.69 to 3.18 mV/fC (tt to ss, 20 ns settled pulse; the supply alone: 3.18 -> 3.54 at 3.3 V).
   New unit 1.5u/0.75u: Vov 0.52 V (PSP: vgs 1.19, vth 0.66 without body effect), every leg
   above an rppd source resistor dropping 0.6 V (60 kOhm per unit, 1/N under N units). Hand:
   the degenerated source's noise current 4kT(gamma gm + gm^2 R)/(1 + gm R)^2 with gm R = 2 is
   about the old undegenerated one (1.0 vs 0.8 mS equivalent); ngspice: XM3 + XR3 9.8 % of the
   output noise power (old XM3 10.2 %). Headroom (Vds - Vdsat, every judged MOS): tt 0.40 V
   (XM1), ff 0.38 V (XM1), ss 0.22 V (XMAT, then XMP1 0.23 V), sf 0.40, fs 0.38 V (old ss:
   -0.06 V, XMAT in triode; XM3 0.24 V). Gain tt/ss 5.35/5.05 mV/fC (x0.94; old 6.00/5.21, x0.87).
2. **PTAT tail for the restorer.** A beta multiplier in the bias block (XMPa/XMPb, XMNa 2 units,
   XMNb 16 units of 10u/1u in weak inversion, XRT 0.5 x 135 um) gives I = n Ut ln 8 / RT; XMAT
   mirrors it (3 units). Hand: Gm = I/(2 n Ut) = ln 8 / (2 RT) (n cancels), so Gm no longer
   falls as 1/T but goes as 1/RT: ff/ss = (1/0.891)/(1/1.111) = 1.25 (rppd corners with TC1).
   ngspice: tail 2.34 / 2.53 / 2.69 uA (ff/tt/ss; hand T/RT: 2.30 / 2.53 / 2.72), pair gm
   11.4 / 10.5 / 9.5 uS, ff/ss 1.20. The ff corner pairs low R with low C, so with the MIM
   Cc the corner spread would stay (1.25 x 1.22 = 1.5); see 3. The cascode XMNc (gate on
   vref) was needed: without it vdd reached the core's gate node through XMNb's gate-drain
   capacitance (tail current 1.5 uA/V at 1 MHz, PSRR 38.7 dB tt). Start-up XMsu (gate on the
   ibias diode): off when running (1e-13 A), conducts at zero current; op_sane window on
   v(ptat) excludes the zero-current point (ptat at vdd).
3. **Cc as a PMOS in accumulation (gate g, S/D/well csa_out), 20 x 10u/2u.** Cc is the
   restorer's integrating capacitance; a MIM moves +-10 % with cap_bcs/cap_wcs in the same sense
   as 1/RT. The gate capacitance moves with the oxide (+-4 %, thin at ff) and the accumulation
   depth: ngspice Cgg 0.98 / 1.06 / 1.14 pF (ff/tt/ss): the 0.69-0.84 V across it is not deep
   accumulation, so it moves +-7 %, not the +-1.5 % of a 1.2 V bias. High-pass corner
   1.527 / 1.322 / 1.122 MHz, ff/ss 1.36 (old 1.60; hand Gm 1.20 x C 1.16 = 1.39); undershoot
   1.91 / 1.81 / 1.77 % (old 2.11 / 1.84 / 1.38).
4. **Noise pole: Rz (300 Ohm) in series with Cs.** The stage's high-frequency gain was gm6 RL
   (about 7.5); with Rz it is RL/(Rz || Rs + 1/gm6) (hand 4.9), a real pole near
   1/(2 pi Cs (Rz + 1/gm6)) = 210 MHz. ngspice: noise charge 0.186 -> 0.178 fC at tt, the
   undershoot per MHz of corner +8 % (the pulse is wider). A MIM at out (10 x 10 um against
   RL) gave 0.173 fC but +25 % undershoot per MHz and -20 % gain; not taken.
5. M1 at 1.05 mA (105 units): -0.9 % noise charge (1.1 mA: -1.7 %, current 1.467 mA at ff).
6. pbias decoupling: XCF 36 -> 50 um (3.8 pF) over XCFM (2.4 pF): the degenerated gm-C source
   turns a 1 % pbias error into 3 uA/V into RL; PSRR 46.2 / 46.6 / 43.0 dB (tt/ff/ss).

CSA damping (hand bench sim_zeta, schematic): tt 0.995, ff 0.980, ss 1.026, sf 0.989, fs 1.003
(hand eq. 3.21: 0.97 / 0.92 / 1.13 / 0.98 / 0.97).

## Schematic figures (tt / ff / ss / sf / fs)

current 1.390 / 1.415 / 1.363 / 1.390 / 1.390 mA; gain 5.349 / 5.259 / 5.053 / 5.349 / 5.343
mV/fC; rise 1.081 / 0.981 / 1.212 / 1.086 / 1.077 ns; noise 0.941 / 0.830 / 0.985 / 0.941 /
0.939 mV (ENC 0.176 / 0.158 / 0.195 fC); high-pass 1.322 / 1.527 / 1.122 / 1.318 / 1.325 MHz;
undershoot 1.809 / 1.912 / 1.765 / 1.784 / 1.816 %; PSRR 46.18 / 46.63 / 43.04 / 46.41 / 45.96
dB; CFD walk 1.7 / 1.8 / 2.5 / 1.8 / 1.7 ps; headroom 0.404 / 0.383 / 0.218 / 0.403 / 0.379 V.

## Not yet met

- noise at ss 0.985 mV (limit 1, aim 0.95) and undershoot at ff 1.91 % (limit 2, aim 1.9) in the
  schematic: the two trade through the pulse width (a lower pole cuts noise charge and widens
  the pulse's area/peak); the remaining spread of the high-pass corner is RT's +-10 % and Cc's
  +-7 % (its accumulation bias).
- the extracted view now exists (see "Layout and the extracted view"); noise and undershoot pass
  at tt, ff and ss in both views; the high-pass corner and the undershoot are re-centred between
  the extracted ss corner and the schematic ff undershoot with little room (XRT 131 um).

# refchan milestone: the specification table is fixed

Block: charge-sensitive TIA (`csa.spice`) + gm-C AC coupling with baseline
restorer and pole-zero cancellation (`gmc.spice`) + bias (`bias.spice`),
3.3 V SG13G2 devices only. Theory: seed 000 sections 3, 4.1 and appendix A.
Every figure below was printed by ngspice in one run of this milestone
(`make`; `make test` runs the same decks at tt, ff and ss) (schematic and Magic-extracted views, `build/refchan/verdicts.tsv`;
`tclsh kit/tuvk.tcl hand -design designs/refchan` for the hand column);
corners: tt = mos_tt 3.30 V 27 °C; ff = mos_ff, res_bcs, cap_bcs, 3.63 V,
−30 °C; ss = mos_ss, res_wcs, cap_wcs, 2.97 V, 85 °C (`corners.tsv` gives
the reasons). The Monte Carlo yield is in `datasheet.md`.

## The design decision the brief asked to weigh: tau against the rise time

The brief wants tau long against the 1.2 ns collection time (the CS-TIA of
seed 000 §4.1, tau ≫ tc), and it wants a 10–90 % rise ≤ 1.5 ns at 9 fC.
A critically damped pair of poles convolved with this sensor pulse reaches
1.5 ns of rise at tau ≈ 2 ns (`../shared/notes`, table "Rise time vs tau");
tau ≫ 1.2 ns (say 5 ns) gives about 3 ns. Both cannot hold. **The rise-time
row wins**: a timing pixel is judged on jitter and walk, and a slower edge
costs slope for the same noise bandwidth saved. The CSA is critically damped
at tau = 1/wn = 1.7 ns at tt (hand, eq. 3.19: wn = 6.43e8 rad/s; ngspice AC
5.97e8 rad/s; zeta 0.95 hand, 1.02 ngspice), i.e. tau ≈ 1.4 tc, not ≫ tc.
Consequences, all visible in the hand-vs-ngspice report: the peak gain
Rf/(e·tau) (4.28) holds within 1–10 %; the slope shortcut Q·gm/xi (4.21),
which assumes tau ≫ tc, overstates the real slope 1.6–2.0×, so the hand
jitter (5.3 with 4.21) is about half the simulated one. The extracted view
is slower (tt rise 1.12 ns against 0.96 ns) and still has 15 % of margin at
ss (1.28 ns).

## What extraction changed

The first layout lost 25 % of the gain after extraction, the jitter bench
aborted and PSRR fell to 37 dB; the block was re-centred on the extracted
view: the input loop's wiring (32 Ω gate, 16 Ω source) brought to 2 Ω each
side (output noise −11 %); n2 86 → 49 fF, g 71 → 28 fF, out 60 → 45 fF by
routing; Cc's top plate on g; the gm-C mirror node shielded from vdd; a
PMOS gate capacitor XCFM (2.4 pF) under the pbias MIM (PSRR 37 → 44 dB
extracted tt); the cascode XM2 16 → 12 fingers (faster CSA, shorter pulse),
RL 6 → 7.5 µm (gain margin), the transconductor tail 2.4 → 2.2 µm (high-pass
corner back in place).

## Rows

"sch" = schematic, "ext" = extracted, values at tt / ff / ss. Hand figures:
`kit/hand.tcl` for the CSA (inputs from the ngspice operating point of the
real devices), and for the other rows the closed form written in the row.

| row | brief | hand analysis | sch tt / ff / ss | ext tt / ff / ss | decision |
|---|---|---|---|---|---|
| supply | 3.3 V ±10 % | corners at 2.97 / 3.30 / 3.63 V | 3.30 / 3.63 / 2.97 V | same | confirmed: every row is judged at its corner's supply |
| current | ≤ 1.5 mA | M1 1.00 mA + follower 0.10 + gm-C 0.20 + references 0.04 = 1.34 mA | 1.333 / 1.362 / 1.285 | 1.319 / 1.345 / 1.271 | confirmed |
| gain | ≥ 4 mV/fC | CSA Rf/(e·tau) 3.72 mV/fC (4.28) × stage 2 ≈ 1.6 | 6.00 / 5.83 / 5.21 | 5.16 / 4.99 / 4.41 | confirmed; the floor is ext ss (10 % margin) |
| rise | ≤ 1.5 ns at 9 fC | ≈ 1.3 ns at tau 1.7 ns (notes table), shortened by the pole-zero stage | 0.96 / 0.88 / 1.10 ns | 1.12 / 1.03 / 1.28 ns | confirmed (see the tau decision above) |
| noise | ≤ 1 mV rms | ENC: M1 floor A.18 0.15 fC; A.10 alone 0.04 fC (App. A: it drops the zero) | 0.190 / 0.171 / 0.209 fC (1.14 / 1.00 / 1.09 mV) | 0.188 / 0.169 / 0.209 fC (0.97 / 0.84 / 0.92 mV) | **revised**: held as charge, ≤ 0.25 fC (= 1 mV at 4 mV/fC), see below |
| jitter9 | ≤ 60 ps at 9 fC | 10.6 ps (5.3 with the 4.21 slope); ≈ 20 ps with the real slope | 19.4 / 15.7 / 24.4 ps | 23.3 / 18.8 / 29.0 ps | confirmed |
| jitter3 | ≤ 200 ps at 3 fC | 3 × the 9 fC figure: 32 ps (4.21) / ≈ 60 ps (real slope) | 56.1 / 45.7 / 70.7 ps | 66.5 / 53.9 / 83.3 ps | confirmed |
| walk | CFD ≤ 100 ps over 3–10 fC | 0 ps: a linear channel's pulse shape does not depend on the charge | 3.2 / 3.2 / 4.0 ps | 2.9 / 2.9 / 5.1 ps | confirmed |
| highpass | 1–3 MHz | A2·Gm/(2π(Cc + Cgg)) = 1.25 × 11.1 µS / (2π · 1.06 pF) = 2.1 MHz (op values at tt; 1.37× ngspice, not reconciled: the level is set by simulation, the rows need the spread) | 1.52 / 1.88 / 1.17 MHz | 1.38 / 1.69 / 1.07 MHz | confirmed; the ff/ss spread 1.6 is the weak-inversion Gm ∝ 1/T (−30 / 85 °C) and Cc ±10 % |
| undershoot | ≤ 2 % | 2π·f_hp·(area/peak) with area/peak ≈ 2.0 ns | 1.84 / 2.11 / 1.38 % | 1.86 / 2.15 / 1.43 % | **revised** to ≤ 2.5 %, see below |
| offset | sigma ≤ 2 mV | Pelgrom: pair 0.75 mV ⊕ NMOS mirror 0.73 mV → 1.05 mV | rms 1.00 mV over 40 runs (mean −0.20, sigma 1.00) at tt; ff 1.01, ss 1.00 | rms 0.92 mV (mean 0.10, sigma 0.92); ff 0.90, ss 0.93 | confirmed; judged as rms = √(mean² + σ²) ≥ σ so that a systematic shift fails too |
| psrr | ≥ 40 dB at 1 MHz | vdd reaches out through what pbias fails to follow; XCFM halves that error | 49.1 / 53.2 / 49.9 dB | 44.0 / 46.5 / 52.6 dB | confirmed |
| area | ≤ 150 × 150 µm | MIM alone 3 004 µm² of 22 500 | 137.5 µm side | – | confirmed |

## The two revised rows, and why

**Noise, held as charge (ENC ≤ 0.25 fC, the brief's 1 mV at its 4 mV/fC
floor).** A discriminator threshold is set in charge; the output noise in
volts is only meaningful against the gain of the same channel. The CS-TIA's
peak gain is Rf/(e·tau) and tau moves with gm1 and the n2 capacitance: the
gain falls ×0.87 from tt to ss (gm1 −16 % at 85 °C) and ×0.85 from schematic
to extracted (n2 and out parasitics), while the noise in charge stays
0.17–0.21 fC in every corner and view. The brief's two absolute rows at
once (≥ 4 mV/fC at ext ss, ≤ 1 mV at sch tt, the fastest) would ask
1 mV / (4 mV/fC / 0.74) = 0.185 fC at the fastest corner and view, less than
the 0.19 fC this block has and only 25 % above the M1 channel-noise floor of
A.18 (0.15 fC at 1 mA, 7.6 pF). Held as charge, the row keeps exactly the
brief's requirement at the brief's gain and gains nothing elsewhere. The
output noise in volts stays in the datasheet beside it.

**Undershoot ≤ 2.5 % (brief 2 %).** A linear AC coupling returns the pulse's
area (area theorem), so the undershoot is ≈ 2π·f_hp·(area/peak): measured
2.15 % at 1.69 MHz (ext ff), area/peak 2.0 ns. area/peak is fixed by the
shaping that the rise, gain and noise rows set, and the high-pass corner of
a gm-C stage spreads ×1.6 over these corners (weak-inversion Gm ∝ 1/T over
−30…85 °C, ×1.3; MIM ±10 %). With f_hp ≥ 1 MHz at ss, the ff corner sits at
≥ 1.6 MHz and undershoots ≥ 2π·1.6 MHz·2.0 ns ≈ 2.0 % before any margin, so
the brief's 1 MHz floor and its 2 % ceiling cannot both hold over the corner
set. The 1 MHz floor stays (the restorer's speed against rate and leakage);
2.5 % is 1.1 mV at the 9 fC peak, about the rms output noise. A non-linear (slew-limited) restorer would decouple the
two rows: a pre-amplified one cut the undershoot per MHz by a third in
schematic, but its PSRR at ss fell to 35 dB; it is left for a later block.

The table therefore carries the brief's figures as our limits except these
two rows (`revised = yes` with the reason beside each in `spec.tsv`), and is
not changed again.
