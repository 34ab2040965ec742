# disc milestone: the specification table is fixed

Block: a leading-edge discriminator for refchan's output (a negative-going pulse
around vref = 1.5 V) with a per-pixel 6-bit threshold-trim DAC and its trim
register, 3.3 V SG13G2 devices only (`sg13_hv_*`, `rppd`; no low-voltage device,
so no level shift). Netlists: `bias.spice`, `cmp.spice` (comparator),
`dac.spice` (trim DAC), `reg.spice` (register), `disc.spice` (top). Every
ngspice figure below was printed by `tuvk run -set test` (schematic and
Magic-extracted views, `build/disc/verdicts.tsv`); the operating-point values
of the hand analysis are ngspice's `.op` of the real devices at tt, code 29.
The channel with it, sensor to hit, is `designs/refchan_hit` (section 'The
channel' below).

## Architecture, and why

- **Threshold by current, not by a voltage at the reference input.** A
  threshold made as I·R between vref and the comparator's reference input
  would draw a code-dependent DC current out of the shared vref line in every
  pixel. Here the input pair (XM1 on `in`, XM2 on `vref`, 20 µm² each, 50 µA
  tail, `rppd` loads RL1 = 12.2 kΩ) balances when
  gm1·(vref − in) = I_code − I_ped: the DAC sinks its code current from o1
  and a fixed pedestal (16 units) from o2, so the threshold sits
  (code − 16)·LSB below vref with **LSB = I_unit/gm1**. vref carries no DC
  current; the pedestal puts code 0 below the baseline so the trim can move a
  pixel's threshold both ways.
- **DAC: binary-weighted unit current sinks, switched at the gate.** One unit
  NMOS (w/l 0.8/8 µm, 133 nA at tt), bit k = 2^k units; the register bit passes
  the DAC's gate line nbd to the bit's gate (XSP) or pulls it to vss (XSN), so
  no switch carries DC current or adds resistance to a unit. All units, the
  pedestal and the DAC's own reference diode (XMR, 10 units) stand in one
  12 × 8 common-centroid array (layout/disc_dac.tcl). Two cascodes with their
  gates on vref keep the 89 unit drains off o1/o2 (o1 sees one drain) and every
  unit at about 0.7 V of Vds.
- **Comparator: three continuous-time stages**, no clock: stage 2 (NMOS pair
  w/l 6/0.5, 30 µA tail, 20 kΩ loads) and a symmetric OTA (35 µA tail, 1:2
  mirrors) that swings rail to rail, then two inverters; the first is skewed (strong NMOS) so that the hit turns
  over when the OTA's output has slewed to about 1 V. **No hysteresis**: the
  DC gain at the threshold is 1.6·10⁴ (hit's edge 0.2 mV wide against 1 mV of
  channel noise) and the noisy-train benches see one hit per pulse and none
  from noise (rows `hits`, and `nhit` of the channel); hysteresis would move the
  threshold with the hit's own state, a second thing to trim.
- **Register: six static latches**, transparent while the row's write strobe
  wr is high (column data lines d0..d5), holding by a clocked feedback inverter
  otherwise; a clocked inverter per bit drives the column read line q<k> while
  the row's read strobe rd is high. A pixel matrix writes and reads it as a
  small SRAM: d and q shared by a column, wr and rd by a row.

## Hand analysis

### Offset to trim
- refchan's baseline offset: σ = 1.0 mV (its Monte Carlo, schematic; 0.92 mV
  extracted).
- Input pair: A_ΔVt of the hv NMOS from a 60-run mismatch run of two diodes
  (W·L = 10 µm²: σΔVgs = 3.5–3.9 mV) ≈ 11.7 mV·µm → at W·L = 20 µm²:
  **2.6 mV**.
- RL1: σ(ΔR/R) = 0.81 % (0.63 % measured at l = 40 µm, scaled to 24 µm) times
  I_D/gm1 = 24.7 µA / 276 µS = 89 mV: **0.73 mV**.
- Stage 2 (W·L = 3 µm²: 6.7 mV; its loads 0.4 mV) over stage 1's gain
  gm1·RL1 = 3.37: **2.0 mV** (1.55 mV at the first milestone's 5 µm²: the pair
  was narrowed to take its gate capacitance off o1/o2, 'The comparator cell');
  the OTA (about 5 mV) over 3.37 × 4.3: 0.35 mV.
- DAC at the 6 mV code (28 code units against 16 pedestal units, unit
  σ(I)/I = (gm/I)·σVt = 9.4 × 3.1 mV = 2.9 %): 0.09 mV.
- Comparator: √(2.6² + 0.73² + 2.0² + 0.35² + 0.09²) = **3.4 mV**; with
  refchan's 1.0 mV, the pixel's **3.5 mV** (the trim's ±3.3σ is then ±11.6 mV,
  inside the −13.7 / +16.6 mV the codes reach round the 6 mV target).

### Resolution and range
- Post-trim residual = the quantisation LSB/√12 (the calibration picks the
  nearest code) plus the uneven steps of mismatch. "Well below 1 mV rms": we
  take **≤ 0.25 mV**, so LSB ≤ 0.87 mV by quantisation alone.
- The trim must reach ±3.3σ of 3.3 mV = ±11 mV round the target, 22 mV, i.e.
  ≥ 46 steps at LSB 0.48 mV: **6 bits** (63 steps, 30 mV). With the pedestal
  of 16 codes the threshold runs from −7.7 mV (code 0) to +22.6 mV (code 63):
  a 6 mV target reaches a pixel whose offsets raise its threshold by 13.7 mV
  or lower it by 16.6 mV.
- LSB = I_unit/gm1 = 133 nA / 276 µS = **0.48 mV** at tt; quantisation
  **0.14 mV** rms. gm1 in moderate inversion falls with temperature: LSB about
  0.43 mV at ff (−30 °C) and 0.54 mV at ss (85 °C).

### Linearity
- The pair's current split is nonlinear: the code current (up to 6.5 µA net of
  the pedestal) against the 50 µA tail bends the transfer by a few per cent at
  the ends: INL ≈ 0.2 LSB; the steps themselves (DNL) only a few hundredths.
- Mismatch: the MSB transition (code 31 → 32) swaps 31 units for 32: σ(DNL)
  = √63 × 2.9 % = 0.23 LSB: monotonic with margin (a −1 LSB step is 4σ away).

### Delay and walk
- On a ramp each first-order stage lags by its time constant: stage 1
  RL1·C(o1) ≈ 12.2 kΩ × 40 fF = 0.5 ns, stage 2 ≈ 20 kΩ × 25 fF = 0.5 ns; the
  OTA slews its output to the inverter (≈ 1 V at up to 60 µA into ≈ 25 fF):
  ≈ 0.6–1 ns; the inverters 0.15 ns: **≈ 2 ns** at 3 fC. The OTA is
  slew-limited at 3 fC and not at 10 fC: **walk ≈ 0.6 ns**. ngspice,
  schematic: 1.74 / 0.43 ns at tt; with the comparator cell's wiring
  (extracted) 2.39 / 0.69 ns ('The comparator cell').

### Noise
- Input-referred: both pair devices (PSP's sid/gm² each, 4.6·10⁻¹⁷ V²/Hz) and
  RL1 (2·4kT/(RL1·gm1²)): 11 nV/√Hz, over the channel's ≈ 470 MHz noise
  bandwidth **0.25 mV rms**, 3 % of the channel's 1 mV in quadrature.

### Current
- Tails 50 + 30 + 35 µA, the OTA's output branch at rest 70 µA (the mirror
  side that holds the output low), references 5 + 5 + 1.25 µA, code current
  ≤ 7.9 µA: **206 µA** at code 63 (191 µA with the first milestone's 30 µA OTA
  tail; ngspice 210–218 µA over tt/ff/ss).

### Area
- Devices about 2 500 µm² (the DAC array 1 300 µm²). The DAC, the register
  and the bias are routed by one generic scheme (`layout/disc_lib.tcl`: every
  net its own metal2 track beside each row, one metal3 column per net): the
  tracks take most of the 126 × 405 µm bounding box (51 100 µm²; 57 000 µm²
  with the generic comparator). The comparator is placed and routed by hand
  (`layout/disc_cmp.tcl`, 60 × 63 µm, most of it the two 40 µm stage-2 loads
  standing beside the OTA). A hand-routed register and DAC array would take a
  fraction of the rest; the row is a bound on the drawn block, not a pixel
  target.

## The channel: sensor to hit (designs/refchan_hit)

(The figures below are the first milestone's, against the refchan of that
time; `designs/refchan_hit/datasheet.md`, written from this branch, has the
current ones. refchan is being redesigned (issue 12): they move again when it
lands.)

refchan and disc by reference (design.tcl names both designs' netlist files and
the layout places both designs' cells, joined in its own top cell). Rows read at
the digital hit with the trim code at 28 (a 6 mV threshold):
- **threshold in charge** through refchan's gain: the DC threshold of 6 mV is
  1.0–1.4 fC (4.4–6.0 mV/fC); the measured noiseless 50 % point is higher,
  1.5–1.9 fC over tt/ff/ss: a short pulse (2 fC stays above 3 mV for 3.5 ns)
  must pass the threshold by 3–5 mV for the comparator to turn over in time (its
  dynamic threshold). The trim's step in charge is 0.10–0.13 fC, the top of
  the range (code 63) 5.0–6.6 fC.
- **walk at the hit** (3–10 fC, one threshold): 0.62–0.97 ns, the pulse's own
  leading-edge walk (refchan's walk_le, ≈ 0.5 ns) and the comparator's.
- **jitter at the hit** from noisy transients (refchan's noise model, 10 pairs of
  pulses): 26–44 ps at 9 fC, 68–137 ps at 3 fC against the brief's 60 and
  200 ps. The 3 fC figure is above refchan's analogue leading-edge jitter
  (≈ 60 ps at 6 mV) because the comparator's dynamic threshold reads the pulse
  higher on its edge, where it is flatter, and its delay at small overdrive
  moves with the noise.
- The channel's Monte Carlo is not run: its threshold dispersion before
  trimming is the discriminator's (this block's row pretrim) and refchan's
  baseline offset (its row offset, 1.0 mV) in quadrature, 3.7 ⊕ 1.0 = 3.8 mV;
  the trim removes both, since the calibration trims the pixel's total
  threshold, and leaves the DAC's steps (row posttrim). The channel's own DC
  threshold cannot be swept (refchan's restorer holds its output at vref), and
  a trimmed charge-scan Monte Carlo costs about a minute of transients per run.

## What extraction changed

### The first layout (generic routing)
- The first layout routed the comparator by the generic scheme: every net its own
  metal2 track per row and a metal3 column. Each comparator node carried 15–35 fF
  of track (o1 30 fF, o2 34 fF, hit 22 fF; the first try, with every column at
  the cell's right edge, 103 fF on o1 and 86 fF on the OTA output), and the
  extracted comparator took 4.4 / 3.7 / 5.5 ns at tt / ff / ss at 3 fC (schematic
  1.9 / 1.7 / 2.2) with a walk of 1.6 / 1.2 / 2.3 ns: the delay and walk rows
  failed. The cure was a hand-routed cell, not current.

### The comparator cell (`layout/disc_cmp.tcl`)
Placed and routed by hand, bottom up: the tails in one row; the tracks vss, t3,
t2, t1, o2, o1 (o1 and o2 1.5 µm apart: their coupling counts twice, they move
in opposite directions); the input pair (A B B A B A A B single fingers) in its
closed ptap ring, drains and sources down to o1/o2/t1, gates up to in and vref;
stage 2 beside the ring, gates down to o1/o2, drains up to p1/p2 (one height
apart, t2 between them); the four loads standing beside stage 2 with their lower
heads on o1, o2, p1, p2; the OTA's pair and mirrors as four stacks of an NMOS
finger under a PMOS finger, the drains joined by a metal1 line beside the gates,
the gate nets on metal2 lines in the channel between the rows (p1, a3, p2, a2,
a1: one height each); the OTA output as one pair XNO (two fingers, gates at the
bottom) under XPO (gates on top) whose shared middle diffusion is the drain c3,
one metal1 line between them; the inverters as stacks beside it, gates joined
straight across, c3, c4 and hit in metal1 at one height. in, o1, vref and o2 join
the block's columns over the pair (disc.tcl), hit its own column beside the last
inverter, so its line is 1 µm long.

Where the delay went, extracted at ss (3 fC, times from the input's threshold
crossing, the first hand-placed cell): o1 = o2 at 0.67 ns (schematic 0.48), p1 =
p2 at 1.23 (0.83), c3 at the inverter's 1 V at 2.71 (1.76), hit at 3.37 (2.24):
the OTA (p to c3) took half the added time. Taking one node's parasitic
capacitance out of the extracted netlist at a time: c3 (4.3 fF) −0.45 ns, the
OTA mirrors a1/a2/a3 (12 fF) −0.35 ns, o1/o2 (30 fF) −0.29 ns, p1/p2 (10 fF)
−0.19 ns, c4 −0.11 ns, t3 and hit nothing: at small overdrive the OTA is only
partly switched, so its output current is small and **c3 costs 0.1 ns per fF**.
That is why the output pair shares one drain (c3 4.3 → 2.4 fF and a smaller
junction) and the inverters sit beside it, and why p1 and p2 are a height apart
(their 1.35 fF coupling counted twice).

Wiring capacitance per node, hand (drawn lengths × about 0.08 fF/µm for a
0.3 µm line among its neighbours, contact columns and via pads not counted)
against Magic's extraction (C-only run, couplings summed):

| node | drawn | hand | extracted | generic layout |
|---|---|---|---|---|
| o1 | 31 µm track, 30 µm column (from the DAC's cascodes), stubs | 5 fF | 13.5 fF | 30 fF |
| o2 | 28 µm track, 28 µm column, stubs | 4.5 fF | 15.7 fF | 34 fF |
| p1, p2 | 14 µm line each, stubs, a load head | 1.3 fF | 4.4, 4.6 fF | 15–35 fF |
| a1, a2, a3 | 5–8 µm line, 5.6 µm drain line | 1 fF | 3.6, 3.9, 3.7 fF | 15–35 fF |
| c3 | 1.6 µm drain line, 3 µm to the inverter, its 2.3 µm gate line | 0.5 fF | 2.4 fF | 15–35 fF |
| c4 | 2.3 µm drain line, 2 µm, 2.3 µm gate line | 0.5 fF | 2.8 fF | 15–35 fF |
| hit | 2.3 µm drain line, 1.5 µm to its column | 0.3 fF | 1.8 fF | 22 fF |

The hand figure misses a factor of 2–4: the contact columns of the generator's
fingers (metal1 5 µm tall on every drain), the 0.5 µm via pads, the couplings
where lines cross, and for o1/o2 the DAC's own tracks to its cascodes and the
o1–o2 coupling (2.75 fF, counted twice by the differential signal).

Even so the extracted ss delay stayed at 3.10 ns (walk 1.04 ns) with the
circuit of the first milestone: 0.1 ns over the limit. Two circuit changes close
it, each with its cost written beside it:
- **Stage-2 pair w = 6 µm** (was 10 µm): its gates are most of o1/o2's
  capacitance, stage 1's time constant (−0.14 ns at ss); its offset over stage
  1's gain grows from 1.55 to 2.0 mV ('Offset to trim').
- **OTA tail 35 µA** (m = 7, was 30 µA): more current into c3 at small
  overdrive (−0.11 ns at ss), +15 µA on the block ('Current').

Measured (tuvk run -set test, -runs 40), schematic / extracted:

| row | tt | ff | ss | limit |
|---|---|---|---|---|
| delay at 3 fC (ns) | 1.74 / 2.39 | 1.52 / 2.07 | 2.03 / 2.81 | ≤ 3 |
| walk 3–10 fC (ns) | 0.43 / 0.69 | 0.36 / 0.56 | 0.55 / 0.88 | ≤ 1 |

The extracted view adds 0.65 ns at tt and 0.78 ns at ss (was 2.5 and 3.3 ns with
the generic routing); the ss margins are 0.19 ns on the delay and 0.12 ns on the
walk. More would come from moving the DAC's cascodes next to the pair (o1/o2
columns 30 µm shorter) and from a second OTA channel height less; neither was
needed to pass.

- DC rows move little: extracted LSB +0.1 %, DNL ≤ 0.18 LSB and INL ≤ 0.18 LSB
  in both views; the trimmed Monte Carlo gives 0.150 mV rms schematic, 0.140 mV
  extracted (pre-trim 3.7 / 3.3 mV).

## Cost
- The supply nets' resistor meshes (5254 parasitic R after reduction, about 3400
  of them on vss: the star-mesh elimination of the non-terminal nodes leaves a
  near-clique among the 118 kept vss nodes, from 1.2 Ω to 10¹¹ Ω) make every
  Newton step of the extracted view a factorisation of a dense-ish 500-node
  matrix. **KLU** (`.options klu` in every bench) factors it about four times
  faster than ngspice's default solver (delay deck, extracted, tt: 387 → 97 s)
  and gives the same figures to every digit ngspice prints (2.90961 ns and
  0.92751 ns both ways).
- Every extracted operating point still needs dynamic gmin stepping (0.8–1.2 s
  with KLU, 3.5 s without; 0.08 s in the schematic view). Not the latches or the
  comparator's high-gain nodes: a `.nodeset` on b0..b5, bb0..bb5, o1, o2, nbd and
  hit (a nodeset changes no solution) still ended in gmin stepping, and more
  Newton iterations (itl1 = 500) only doubled the time; the conditioning of the
  mesh (conductances over eleven decades) is what the direct iteration fails on.
  So the benches avoid operating points: the delay bench finds its threshold by a
  1 mV sweep and a 0.05 mV one round its crossing (81 points, was 801 at 0.05 mV:
  each extracted DC point costs about 50 ms), and a calibration code of the Monte
  Carlo costs one sweep (a coarse-then-fine pair cost more: each sweep starts with
  an operating point, and the kit records one before it); the register test steps
  at 0.2 ns (extracted 69 → 26 s).
- `make DESIGN=designs/disc test`'s design steps on two cores (taskset, the
  machine loaded by other jobs, load average about 10 on 8 cores): physical 0.6
  min, signoff-test 14.6 min, faults 0.5 min, yield-test 1.3 min, datasheet,
  sheetcheck and unmet 0.5 min: **18 min**. Its decks took 1748 s of core time,
  1420 s of them extracted: the Monte Carlo's 4 chunks of 10 runs 160–250 s each,
  the delay decks 100–140 s, transfer 50–90 s, the register test 25–36 s. The
  target of about 8 min is not reached: that needs the extracted operating point
  without gmin stepping (above) or fewer extracted Monte Carlo runs than
  `YIELD_RUNS`.
- **Since then: the kit keeps a supply net's extraction sparse** (kit/README.md,
  PEX rule 4: on a net with more than 16 kept nodes only series nodes are
  eliminated and only resistances below 0.1 Ω shorted). disc's reduced netlist
  went from 495 nodes and 5254 R to 818 nodes and 1492 R; the extracted decks at tt
  (KLU both ways, the same loaded machine): transfer 92 → 30 s, delay 99 → 61 s,
  register test 27 → 13 s. The figures moved by the supply path's ohms that the
  old rule shorted (tt extracted DNL 0.045 → 0.065 LSB, smallest step 0.956 →
  0.935 LSB; every other row to the printed digit). In CI on two cores (a fresh
  clone, BENCHMARK.md) disc's steps took about 10 min: signoff-test's decks 431 s,
  faults 44 s, yield-test 82 s.
- The channel (refchan_hit) is simulated in the schematic view only: its jitter
  deck is a 2 µs noisy transient, and on the extracted netlists of refchan and the
  discriminator together each such deck would take the better part of an hour.

## Rows

`datasheet.md` has every row at tt/ff/ss/sf/fs, schematic / extracted, from
`make DESIGN=designs/disc` (`tuvk run -set main -runs 40`, `tuvk yield -runs 40`)
on the committed tree. In short (tt/ff/ss, schematic / extracted): supply,
current 210–218 µA, LSB 0.43–0.54 mV, range (−8.9…−6.8 mV to 20.5…25.3 mV), DNL
≤ 0.18 LSB, INL ≤ 0.18 LSB, monotonic (smallest step 0.82 LSB), pre-trim 3.7 /
3.3 mV and post-trim 0.150 / 0.140 mV rms, the register's 120 checks with no
error, one hit per pulse, delay 1.52–2.03 / 2.07–2.81 ns and walk 0.36–0.55 /
0.56–0.88 ns: every row passes in every corner and view.
