# scbase milestone (issue 16): a switched-capacitor baseline with auto-zero, the specification fixed

Block: `sc.spice` (`scbase_sc`: the stage, its switches and its clock generator), behind refchan's
CSA and bias (`../refchan/csa.spice`, `../refchan/bias.spice`, included unchanged) in the channel
`scbase` (`channel.spice`). 3.3 V devices only (sg13_hv_*): the clock logic runs from the channel's
own 3.3 V supply, so no level shift is needed. Every figure below was printed by ngspice in one run
of the committed tree: `taskset -c 7,6 tclsh kit/tuvk.tcl run -design designs/scbase -set test
-views schematic -runs 40` (tt/ff/ss and the 40-run Monte Carlo at mc/mcff/mcss).

## The circuit

```
 csa_out --||Cc--+-- g ----| XM6 (refchan's pole-zero shaper: Rs || (Rz + Cs); XMP 200 uA; RL to vref)
                 |              amp_out --+--||Co--+-- out (to the discriminator)
        phi1 ---XSG (+ dummy XDG)         |        |
                 |                  Clp --+        XRR 60k
                vgr: XM6's 1/20 replica            |
                     (10 uA from one pbias unit)  XSO (+ dummy XDO) --- vref     (gate: not phi2)
 clk --> scbase_clk: non-overlapping phi1 / phi2 from a cross-coupled NOR pair, buffered
```

- **Amplify phase (clock low, 90 % of the period).** g floats on Cc (2 pF), the CSA's pulse reaches
  XM6's gate at Cc/(Cc + Cg) = 0.92; out floats on Co (2 pF) and follows amp_out at
  Co/(Co + 50 fF) = 0.97. Nothing high-passes the pulse: the baseline is the last sample.
- **Auto-zero (clock high, 1 us).** XSG ties g to vgr, the gate voltage of a 1/20 replica of XM6
  (with its source resistor 20 x Rs) at 10 uA: XM6 carries 200 uA, XMP's current, and amp_out sits
  at vref plus the mismatch of the two currents times RL (the stage's own offset, 57-75 mV rms over
  Monte Carlo, almost all of it systematic: the replica's source resistor and the unit PMOS's).
  XSO ties out through XRR to vref: Co stores amp_out - vref, the whole output offset of the
  stage (output offset storage), and subtracts it when the phase opens.
- **Order at the end of auto-zero.** phi1 (XSG) opens first; XSO's gate is not-phi2, which falls
  only when phi2 rises, after the non-overlap gap (two gate delays, about 0.5 ns). The ordering is
  kept, but it does not absorb XSG's charge: Co charges through XRR with tau = 122 ns, not in 0.5 ns.
  Both switches therefore have dummies.
- **Clp** (150 fF MIM on amp_out): a pole at about 250 MHz against RL. Without it the stage gave
  6.5 mV/fC and 1.33 mV of noise (ENC 0.203 fC, 39 % of the noise power between 300 MHz and 1 GHz);
  with it 4.9 mV/fC and 0.87 mV (ENC 0.177 fC), the rise 0.91 -> 1.10 ns.
- **XMP 4.5u/2.25u** (refchan's 1.5u/0.75u unit, three times longer): in the amplify phase nothing
  holds amp_out against supply ripple (refchan's gm-C loop does, up to its corner); XMP's output
  resistance carried vdd into RL at ss (2.97 V, XMP with 0.8 V of Vsd): PSRR at ss 34.7 dB with
  the short unit, 41.7 dB with this one (the replica's PMOS has the same unit).

## The key design question: when auto-zero runs, and what it costs

Hand analysis first, ngspice beside it (tt unless named).

1. **What sets the high-pass behaviour.** In the amplify phase there is none: out = amp_out(t) -
   amp_out(t_k) + vref, t_k the last opening of the auto-zero. For a slow input (a sine of
   frequency f, period T = 10 us) the output is x'(t)(t - t_k): its rms over a period against the
   input's is 2 pi f T / sqrt(3), 1/sqrt(2) at **f_eq = 0.195 / T = 19.5 kHz**: the sampled baseline
   is a high-pass fifty times lower than the gm-C stage's 1.3 MHz. In the auto-zero phase the
   channel is a high-pass of two first-order sections: out through XRR·(Co + 50 fF) = 61 kOhm x
   2.0 pF (1.3 MHz) and g through the replica's impedance (its 52 kOhm source resistor + 1/gm)
   x (Cc + Cg) (1.2 MHz): two near-equal poles put the -3 dB point at 1.55 x their mean, **hand 1.9
   MHz, ngspice 1.75 / 2.24 / 1.35 MHz** (tt/ff/ss, refchan's ac bench at the operating point, which
   is the auto-zero phase). That is the row `highpass` (the brief's 1-3 MHz): it sets the settling
   of the auto-zero (1 us = 8 tau: e^-8), what the sample holds of the channel's noise, and the
   share of a pulse in that phase that stays behind.
2. **When the auto-zero runs relative to pulses; dead time.** A pulse in the amplify phase leaves
   nothing behind (undershoot 0.09 / 0.12 / 0.07 %, against refchan's 1.8-1.9 %; recovery to 1 %
   in 10-12 ns, refchan 150-175 ns). A pulse in the auto-zero phase is still seen (the channel is
   then the 1.75 MHz high-pass above, a gm-C-like stage), so nothing is lost, but the sample keeps
   part of it until the next auto-zero: the held output is the channel's output low-passed by
   tau, so a pulse at a time s before the phase opens leaves A·(area/peak)/tau·e^(-s/tau), at most
   A · 2.2 ns / 122 ns = 1.8 % of its amplitude. The degraded time is the auto-zero's share of the
   period, **10 %** with the bench's clock (1 us of 10 us); no time is dead. The clock pin decides
   it: a clock timed to the beam's pulse-free gaps (the LHC's 3 us abort gap in each 89 us orbit,
   a period of 89 us with duty 3.4 %) leaves no pulse in the auto-zero phase at all. The bench's
   free-running 10 us / 10 % is the conservative case, and short enough for CI's transients.
3. **The rate it sustains.** For pulses at random times (rate R, amplitude A), the mean of what
   the sample holds is the mean of the channel's output over the last tau of the auto-zero:
   **shift = R · A · (area/peak)**, the area theorem again, whatever tau and the duty are: a
   free-running auto-zero moves the baseline on average as much as a gm-C restorer of any corner
   (refchan: R · 53.5 mV · 2.0 ns). Hand at tt: A = 10 fC x 4.9 mV/fC = 49 mV, area/peak 2.2 ns:
   1 mV at R = 9.3 MHz. ngspice (benches/rate.spice, 22 pulses of 10 fC 50 ns apart over the
   auto-zero phase): **9.3 / 11.8 / 7.5 MHz** for 1 mV. What differs from the gm-C stage: the
   shift is held per period, not smoothed (one period's sample, not a running average), and a
   clock in the beam gaps removes it.
4. **kT/C and the noise with the CSA in front.** kT/C of Co alone: sqrt(4.14e-21 / 2.0e-12) =
   45 uV. The sample also holds the channel's noise low-passed by the reset path (noise bandwidth
   pi/2 x 1.3 MHz = 2 MHz, where the CSA channel's density is low: 86 % of its noise power lies
   above 100 MHz) and the replica's noise that reaches amp_out through g while XSG is closed.
   ngspice (.noise of v(amp_out) - v(out) in the auto-zero phase): **held 0.095 / 0.088 / 0.101
   mV**. The continuous noise (at amp_out, the amplify phase) is the CSA's and the stage's,
   0.86 mV; the two add in power: **total 0.865 / 0.791 / 0.880 mV, ENC 0.177 / 0.161 / 0.193 fC**
   (refchan 0.952 / 0.845 / 0.993 mV, ENC 0.178 / 0.158 / 0.195 fC). A correlated-double-sampling
   stage usually doubles the wideband noise power (the sample holds the same noise); tau = 122 ns
   is what keeps it to +1.2 % here. Below 1/T the auto-zero subtracts the slow noise it stores
   (1/f noise of M1 and XM6), which the 1 kHz - 10 GHz integral still counts: the figure is the
   larger one. A check with g floating (XSG open, the amplify phase) gave the same continuous
   noise within 0.5 % (1.333 against 1.325 mV, before Clp).
5. **Charge injection and clock feedthrough.** XSO (1 x 0.45 um, gate 3.3 V, source at vref):
   channel charge W L Cox (Vgs - Vt) = 0.45 um2 x 4.9 fF/um2 x 0.95 V = 2.1 fC, half of it (1 fC) on
   the node m, which hands it through XRR to Co + 50 fF: 0.5 mV, plus the overlap feedthrough of
   3.3 V. ngspice without its dummy (gate on vss): **-1.0 / -1.3 / -0.76 mV**; with the half-width
   dummy XDO: -0.01 / 0.26 / -0.12 mV. XSG (0.6 um) on g: 0.76 fC on Cc + Cg = 2.2 pF is 0.35 mV at
   g, x1.4 (the stage's low-frequency gain) = 0.5 mV at out, since the output switch opens 0.5 ns
   later, not 5 tau later. Its dummy XDG is 0.4 um, 2/3 of the switch, not 1/2: at a 0.2 ns edge
   g (Cc to the low-impedance csa_out) is the low-impedance side and takes more than half of the
   charge (sweep at tt/ff/ss: 0.35 um gave +0.13 / +0.17 / -0.04 mV, 0.4 um +0.02 / +0.02 / -0.11,
   0.45 um -0.08 / -0.13 / -0.17). The glitch at the clock edges (the charge in transit, before the
   dummies take it back, through the stage's high-frequency gain): **0.73 / 1.13 / 0.90 mV** peak
   (8.2 mV before Clp and with a 1 um XSG).
6. **Residual offset after auto-zero (Monte Carlo).** What mismatch moves is the switches' charge:
   10 mV of threshold mismatch changes XSO's channel charge by 0.45 um2 x 4.9 fF/um2 x 10 mV = 22
   aC, 11 uV on 2 pF. ngspice, 40 runs: **sigma 0.016 / 0.023 / 0.011 mV, rms 0.017 / 0.26 / 0.12
   mV** (mc/mcff/mcss; the rms is the systematic injection of the corner), against the gm-C
   stage's 1.1 mV rms (refchan, 500 runs). The stage's own offset that the auto-zero removed:
   64 / 75 / 57 mV rms. What varies from one period to the next is the held noise (0.1 mV rms),
   larger than the residual offset: the baseline's total spread per period is sqrt(0.02² + 0.1²)
   = 0.1 mV.
7. **Droop.** The hold nodes (out, g) see only the off switches' junctions and the gate of XM6:
   leakage at 85 C of order 10 fA moves 2 pF by 45 uV in 9 us; ngspice: 0 (the two samples of out
   9 us apart are equal: the models put no leakage on these nodes that the transient resolves).
   The row stays for a hold node with a real path: a switch that does not open, a resistive short.
8. **Current and area.** Current: refchan's CSA and bias + XMP 200 uA + the replica's 10 uA; the
   clock logic draws C V^2 f: 20 gates x 10 fF x 3.3² x 2 x 100 kHz, 0.4 uW. ngspice 1.386 / 1.409
   / 1.360 mA (refchan 1.390 / 1.415 / 1.363 mA). Area (hand, no layout yet): the MIMs Cc and Co
   (1296 um2 each), Cs (724 um2) and Clp (100 um2) replace refchan's gm-C stage (Cs and the 400 um2
   accumulation Cc); the MIMs can sit over the devices as refchan's do.

## Rows (spec.tsv gives each limit's reason)

Schematic, tt / ff / ss (Monte Carlo rows at mc / mcff / mcss, 40 runs); refchan's schematic
figures beside them (refchan MILESTONE.md).

| row | limit | brief | scbase | refchan (gm-C) |
|---|---|---|---|---|
| current | ≤ 1.5 mA | ≤ 1.5 mA | 1.386 / 1.409 / 1.360 | 1.390 / 1.415 / 1.363 |
| gain | ≥ 4 mV/fC | ≥ 4 mV/fC | 4.90 / 4.93 / 4.55 | 5.37 / 5.31 / 5.06 |
| rise | ≤ 1.5 ns | ≤ 1.5 ns at 9 fC | 1.10 / 0.99 / 1.26 | 1.06 / 0.97 / 1.19 |
| noise | ≤ 1 mV | ≤ 1 mV rms | 0.865 / 0.791 / 0.880 | 0.952 / 0.845 / 0.993 |
| enc | ≤ 0.25 fC | - | 0.177 / 0.161 / 0.193 | 0.178 / 0.158 / 0.195 |
| ktc (held) | ≤ 0.3 mV | - | 0.095 / 0.088 / 0.101 | - |
| highpass | 1–3 MHz | 1–3 MHz | 1.75 / 2.24 / 1.35 (auto-zero phase; 19.5 kHz equivalent when held) | 1.34 / 1.55 / 1.14 |
| undershoot | ≤ 2 % | ≤ 2 % | 0.09 / 0.12 / 0.07 | 1.83 / 1.94 / 1.80 |
| recovery | ≤ 300 ns | - | 10.1 / 9.6 / 12.3 | 153 / 140 / 175 |
| offset (rms) | ≤ 2 mV | ≤ 2 mV | 0.017 / 0.26 / 0.12 | 1.16 / 1.14 / 1.18 (40 runs) |
| offset_az (rms, what auto-zero reaches) | ≤ 0.5 mV | - | 0.017 / 0.26 / 0.12 (sigma 0.016 / 0.023 / 0.011) | 1.16 / 1.14 / 1.18 (would fail) |
| offset_raw | ≤ 200 mV | - | 64 / 75 / 57 | - |
| inject | ±0.5 mV | - | -0.01 / 0.26 / -0.12 | - |
| feed | ≤ 3 mV | - | 0.73 / 1.13 / 0.90 | - |
| psrr | ≥ 40 dB | ≥ 40 dB at 1 MHz | 44.4 / 44.6 / 41.7 (amplify phase, transient) | 53.7 / 57.2 / 42.4 (AC) |
| rate (1 mV, 10 fC) | ≥ 4 MHz | - | 9.3 / 11.8 / 7.5 | (area theorem, hand) 9.3 |
| droop | ≤ 0.1 mV | - | 0.000 | - |
| damping | 0.9–1.5 | - | 1.12 / 1.09 / 1.15 | 1.13 / 1.10 / 1.17 |
| walk (CFD) | ≤ 100 ps | ≤ 100 ps | 2.3 / 2.3 / 2.7 | 1.7 / 1.8 / 2.5 |
| walk_le | ≤ 700 ps | - | 394 / 357 / 462 | 363 / 335 / 414 |
| linearity | ≤ 1 % | - | 0.038 / 0.045 / 0.003 | 0.037 / 0.042 / 0.002 |
| jitter9 | ≤ 60 ps | ≤ 60 ps at 9 fC | 21.3 / 17.4 / 26.2 (40 crossings: ±11 %) | 20.4 / 16.2 / 25.5 |
| jitter3 | ≤ 200 ps | ≤ 200 ps at 3 fC | 48.3 / 38.4 / 62.3 (slope estimate 61 ps at tt) | 58.4 / 47.0 / 73.0 |
| area | ≤ 150 µm side | ≤ 150 × 150 µm | 149.37 (layout: 148.42 x 149.37 µm) | 148.2 |

sf / fs (`-corners sf,fs`, schematic, build root build/sffs): current 1.385 / 1.386 mA, gain 4.90 /
4.89 mV/fC, rise 1.107 / 1.101 ns, noise 0.867 / 0.862 mV, ENC 0.177 / 0.176 fC, held 0.096 / 0.095
mV, jitter9 21.4 / 21.2 ps, jitter3 48.5 / 48.0 ps, highpass 1.745 / 1.760 MHz, undershoot 0.090 /
0.092 %, inject -0.035 / +0.023 mV, feed 0.72 / 0.81 mV, PSRR 44.4 / 44.3 dB, rate 9.26 / 9.25 MHz,
damping 1.11 / 1.12: every row passes.

No row is revised: every limit of the brief is the brief's figure. The rows of ours say in
spec.tsv why they are there and where their limit comes from. Not in the table: refchan's headroom
row (the kit judges every MOS with drain and source on two nets as an amplifier device; a closed
switch has Vds = 0), and the leading-edge jitter rows (printed by the jitter bench, not judged).

## Benches: refchan's where they mean the same, the clocked stage's own where they do not

The channel runs through the pin map (`pinmap.tsv`, the kit's role `clock`: kit/README.md). The kit
drives the clock pin from its own pulse source in every deck, high (auto-zero) from the operating
point to 5.03 ns, then 9 us low and 1 us high. refchan's benches that serve as they are (design.tcl
`benches {benches ../refchan/benches}`, the first folder wins): `supply` and `damping` (operating
point and .ac of the CSA), `walk` (10 ps transients, each with its own baseline), `ac` (the
auto-zero phase's corner, see 1.). The clocked stage's own, written by role in `benches/` so another
clocked channel reuses them: `gain` (refchan's, each run with its own baseline after the clock
edge), `noise` (continuous + held), `psrr` (a transient in the amplify phase: an .ac at the
operating point would see out tied to vref), `jitter` (refchan's, the noise fit at amp_out and the
train inside one amplify phase), `mc_offset` (a transient per run: the operating point is the
auto-zero phase, where out is vref by construction), `sc_inject`, `rate`. Two facts of ngspice 45
they carry: the switches' charge (fC) lies under the default chgtol (10 fC), and the held step moved
by 0.2 mV with the time step and the method until `.options reltol=1e-4 chgtol=1e-17` (then within
0.01 mV whatever the step and method); and with trrandom noise sources in the circuit the
trapezoidal rule stopped at the clock's first edge at ff and ss (gear runs through).

## Time (two cores, `taskset -c 7,6`, this machine shared with three other sessions)

`tuvk run -set test -runs 40` (schematic, 42 decks): 272 s (384 s in a busier hour), of which the
three jitter decks 130-210 s each; faults 4 s; yield (40 runs x 6 benches at mcpm, schematic)
159 s; datasheet 1 s: about 7.5 min of make test's design steps, schematic only. There is no
extracted view yet: refchan's extracted decks take three to five times the schematic's, so with a
layout this design would add roughly 20-25 min to CI's two cores unless its extracted jitter decks
are cut (the jitter rows are the CSA's and the shaper's, which refchan already signs off extracted).

## Planted faults (tests/cases/faults/scbase)

- `no_dummy`: XDO's gate on vss (a dummy that never switches): inject -1.0 / -1.3 / -0.76 mV, the
  inject row FAILs at tt, ff and ss.
- `half_hold`: Co at half area (w 36 -> 18 um): the auto-zero phase's corner at ff 2.24 -> 3.3 MHz,
  the highpass row FAILs at ff (and the held noise rises x1.2).

## Layout and the extracted view (issue 16, step 4)

Every figure here was printed in this worktree by `taskset -c 7 make DESIGN=designs/scbase physical`
and `taskset -c 7 tclsh kit/tuvk.tcl run -design designs/scbase -corners tt -views extracted`
(inject and feed at ff / ss: `-corners ff,ss -rows inject,feed -producers 0`, build root of its own).

**148.42 x 149.37 um** (area row: 149.37 um side, the brief's 150 um); DRC 0 errors (full deck,
nothing waived), guard ring closed on vss round Xcsa/XM1, LVS match in KLayout (pins and sizes) and
netgen, PEX pass (.op: vdd 1357 uA extracted, 1376 uA schematic). Magic Tcl, one file per cell
(layout/):

- `scbase` (top): refchan's floor plan. refchan's cells (CSA, bias, its strip of long rppd, XCPT)
  are drawn by refchan's own scripts: `layout/refchan_*.tcl` source `../../refchan/layout/` (the kit
  draws a child from the design's layout/ only; refchan's netlists are included unchanged, so the
  cells and their devices are the same). The SC stage takes the gm-C stage's place, above the
  channel of metal4 tracks; one more track, **vssk**, takes the clock generator's vss to the vss pin
  on its own (below, 2.).
- `scbase_sc_res`: the stage's three long rppd (XRPR 118 um, XRRs 100 um, XRR 118 um: no room for
  them upright) flat under the channel's tracks above refchan's strip, 1.3 um apart (EXTBlock
  spacing 0.31 um); XRR's out end and metal2 returns of the far ends (m, spr, sr) rise in metal3
  straight into the stage's bottom-edge stubs.
- `scbase_sc`: bottom up, a band of the four switch phases' tracks (metal4, vss on its top
  track), the N row (ptap rings: **the pairs XSO|XDO and XSG|XDG side by side**, XM6 with its gate
  spine facing XDG, XRz and XRs flat), channel C (metal4 tracks, one stub per spine end), the P row
  (XMR; XMPR and XMP in ntap rings; XRP and XRL flat) and the clock generator. **All four
  capacitors are MIMs**: Cc (top plate csa_out, bottom g) and Co (top amp_out, bottom out) side by
  side over the N row, C and the P row; Cs and Clp over the clock generator, whose bottom plates
  (vss) screen it. Under Cc's plate (g) and Co's (out) only analog nets run: **no clock line
  crosses a hold plate**. The phases leave the generator at its left edge, run down a column left
  of Cc (a vss line between them and Cc's edge) to the band below Cc's and Co's bottom edge, and
  the switches' gate spines come down into the band. Extracted coupling to the hold nodes: out to
  any phase or clk under 0.05 fF; g to az1 / az1b / az2 / az2b 0.92 / 0.35 / 0.17 / 0.25 fF before
  the shield (the shield's figures: the run below).
- `scbase_clk`, `scbase_inv`, `scbase_nor`: the clock generator in standard-cell style, every gate
  one or two columns at a 4 um pitch, all NMOS in one ptap ring, all PMOS in one ntap ring, metal3
  links between the two rows, a channel of shared metal4 tracks under it.
- The dummies XDO and XDG (0.5 and 0.4 um) are drawn in their own rings with the gate contact
  down and shorter contact columns (generator diffcov 60): at that width mosarray's drain via sits
  0.14 um from the gate contact (M1.b).

What the first extractions showed, and what was done (tt, extracted, `feed` and `inject` rows):

1. **Clock generator on the stage's vss: 41 mV glitch.** The generator's vdd and vss first joined
   channel C's tracks, and Cs's bottom plate sat on the generator's vss riser: each edge's supply
   current (mA for a fraction of a ns) moved the pole-zero network's ground, +41 / -26 mV at out
   within 3 ns of the edge (the gain bench's 10-90 % rise then read 15 ns: it starts at t = 0 and
   caught the glitch). The generator's supply now goes straight down to the top cell's tracks,
   Cs's plate to the stage's own vss.
2. **The same current through XM1's source: feed 14.5 mV.** Through the top cell's vss track the
   generator's current still crossed the TopMetal1 band over XM1 on its way to the vss pin: 0.83 mV
   at XM1's source, +0.56 mV at in, csa_out +15 mV, out -11.7 mV (ngspice probes of the extracted
   netlist; a 0.8 mV step at the 6 pF detector is 5 fC). Now: its own track, vssk, to the vss pin
   (a metal5 strap down the left edge onto the pin's guard), and its vdd at the vdd pin's end of the
   vdd track: **feed 4.8 mV** (XM1's source 0.11 mV).
3. **az1 beside Cc's edge: inject 1.1 mV.** The innermost line of the phases' column ran 0.65 um
   from Cc's plate edge over 40 um: az1 coupled 0.92 fF to g, its complement az1b 0.35 fF, a
   -0.9 mV step held on g when the phases switch (out +1.1 mV). A vss line between the column and
   the plate, and vss on the band's top track: **inject 0.36 mV, feed 2.9 mV** (tt).

Extracted at tt (this layout): current 1.367 mA, gain **4.019 mV/fC** (schematic 4.90: -18 %,
the limit 4 by 0.5 %), rise 1.28 ns, noise 0.735 mV (ENC 0.183 fC, held 0.114 mV), walk 2 ps,
walk_le 517 ps, linearity 0.030 %, high-pass 1.70 MHz, undershoot 0.114 %, recovery 11.0 ns,
offset / offset_az 0.362 mV (one run at tt: the systematic injection), offset_raw 70.0 mV, inject
0.364 mV, feed 2.92 mV, **PSRR 38.42 dB: FAIL** (the brief's 40 dB; schematic 44.4 dB: in
unmet.tsv), rate 10.2 MHz, droop 0.027 mV, damping 1.039, area 149.4 um: 22 PASS, 1 FAIL, 2 ERROR:
**jitter9 and jitter3 ERROR**, the jitter deck timed out after the kit's 1200 s (ngspice at 4.25 of
its 4.3 us last transient, one core shared with three sessions). The 14 extracted decks at tt took
2075 s on one core. Gain: refchan's CSA loses 9 % in its extraction; the rest is the stage's,
and the first suspect is the resistance in series with Rz (309 ohm) on s6 and sz (single via stacks,
20 ohm each in this extraction, refchan's MILESTONE: its cut arrays took it from 112-127 ohm down):
it lowers the pole-zero's high-frequency gain. At ss (schematic 4.55 mV/fC) the same -18 % would
put the gain under 4: the next step before ff / ss are run extracted.

Extracted at ff / ss, the switch rows only (`-rows inject,feed`): inject 0.705 / 0.188 mV, feed
3.99 / 2.34 mV: **inject and feed FAIL at ff** (schematic 0.26 and 1.13 mV). Rows of ours, not the
brief's, so not in unmet.tsv; what is left is the charge the phases put on g and the glitch through
the stage's high-frequency gain, larger at ff (faster edges, more current). The rest of ff and ss
is not run (one core, the deadline): see Not done.

## Not done (issue 16's list)

- jitter9 / jitter3 extracted (the deck timed out at the kit's 1200 s); PSRR 38.4 dB at tt extracted
  (unmet.tsv); gain at tt extracted 4.02 mV/fC, 0.5 % over its limit (s6 / sz cut arrays: above).
- Extracted view at ff and ss for every row but inject and feed, sf / fs, and the Monte Carlo rows
  (offset, offset_az, offset_raw at mc / mcff / mcss) extracted: not run. inject and feed FAIL at ff
  extracted (above); what would take them back: a grounded shield under the phases' gate spines and
  terms (they still pass under Cc's bottom edge), or a dummy sized for the layout's coupling.
- The design is not in TEST_DESIGNS; with the extracted view declared, `make DESIGN=designs/scbase
  test` now runs both views (the extracted decks: 2075 s on one core at tt, the jitter deck alone over 1200 s).
- The comparison from the runs is `comparison.md` (with `comparison.png`, both designs' offsets per
  Monte Carlo run on one histogram), written by the kit's new `tuvk compare` from refchan's and this
  design's runs (`-set test -views schematic -runs 40`, one build root); schematic view only.
