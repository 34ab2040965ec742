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
- **Comparator: three continuous-time stages**, no clock: stage 2 (NMOS pair,
  20 kΩ loads) and a symmetric OTA (1:2 mirrors) that swings rail to rail,
  then two inverters; the first is skewed (strong NMOS) so that the hit turns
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
- Stage 2 (W·L = 5 µm²: 5.2 mV; its loads 0.4 mV) over stage 1's gain
  gm1·RL1 = 3.37: **1.55 mV**; the OTA (about 5 mV) over 3.37 × 4.3: 0.35 mV.
- DAC at the 6 mV code (28 code units against 16 pedestal units, unit
  σ(I)/I = (gm/I)·σVt = 9.4 × 3.1 mV = 2.9 %): 0.09 mV.
- Comparator: √(2.6² + 0.73² + 1.55² + 0.35² + 0.09²) = **3.1 mV**; with
  refchan's 1.0 mV, the pixel's **3.3 mV**.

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
  slew-limited at 3 fC and not at 10 fC: **walk ≈ 0.6 ns**.

### Noise
- Input-referred: both pair devices (PSP's sid/gm² each, 4.6·10⁻¹⁷ V²/Hz) and
  RL1 (2·4kT/(RL1·gm1²)): 11 nV/√Hz, over the channel's ≈ 470 MHz noise
  bandwidth **0.25 mV rms**, 3 % of the channel's 1 mV in quadrature.

### Current
- Tails 50 + 30 + 30 µA, the OTA's output branch at rest 60 µA (the mirror
  side that holds the output low), references 5 + 5 + 1.25 µA, code current
  ≤ 7.9 µA: **191 µA** at code 63.

### Area
- Devices about 2 500 µm² (the DAC array 1 300 µm²). The block is routed by
  one generic scheme (`layout/disc_lib.tcl`: every net its own metal2 track
  beside each row, one metal3 column per net): the tracks take most of the
  133 × 453 µm bounding box. A hand-routed register and DAC array would take a
  fraction of it; the row is a bound on the drawn block, not a pixel target.

## The channel: sensor to hit (designs/refchan_hit)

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

- The first layout put every local net's column at the cell's right edge: each
  comparator node carried 15–100 fF of track (o1 103 fF, half of it the
  coupling to o2 on the next column; the OTA output 86 fF) and the extracted
  comparator answered 3 fC after 85 ns. Columns now sit beside each net's own
  devices, in/o1/vref/o2 over the input row, o1 and o2 six static lines
  apart: o1 33 fF, in 7.5 fF.
- Still, every comparator node keeps 15–35 fF of routing, three to five times
  its devices' own. The same capacitances put by hand on the schematic's nodes
  give 4.2 ns at tt: o1/o2, p1/p2, the OTA's mirrors and its output c3/c4 each
  add 0.3–0.8 ns. A 1:2 OTA with 40 µA tails and 12 kΩ stage-2 loads (+50 µA)
  bought only 10 % (5.6 → 5.1 ns at tt); ordering the comparator's rows so that
  the OTA output and the inverters are joined at the rows' left ends, the load
  resistors next to the input row, bought more (5.6 → 4.4 ns at tt; at ss the
  3 fC pulse had turned the hit over 30 ns late, now 5.5 ns). The extracted
  comparator's delay at 3 fC is 4.4 / 3.7 / 5.5 ns at tt / ff / ss (schematic
  1.9 / 1.7 / 2.2) and its walk 1.6 / 1.2 / 2.3 ns (0.51 / 0.42 / 0.64). The
  cure is a hand-routed comparator cell (nodes of a few fF), not current.
  **The delay and walk rows FAIL in the extracted view and stay as they are**:
  the limits come from the hand analysis of the circuit, and the layout, not
  the circuit, misses them; the block is not signed off until that cell is
  drawn.
- DC rows move little: extracted LSB +0.5 %, DNL 0.09 → 0.19 LSB at tt (the
  vss network's IR drops reach the units' sources); the trimmed Monte Carlo
  gives 0.146 mV rms schematic, 0.145 mV extracted (pre-trim 3.5 / 3.1 mV).
- Cost: the supply nets' resistor meshes (about 4 900 parasitic R, 3 400 of them
  on vss) make every extracted operating point need gmin or source stepping
  (1.5–3 s; 0.08 s in the schematic) and every DC point 50 ms (1.5 ms): the
  extracted decks take 20–50× the schematic's. This is why disc and
  refchan_hit are not in the default `make test` (CI budget), and why the
  channel is simulated in the schematic view only.

## Rows

`datasheet.md` has every row at tt/ff/ss, schematic / extracted, from
`tuvk run -set test -runs 40` and `tuvk yield -runs 40` on the committed tree
(the main job's sf/fs corners in both views would add about an hour of
extracted decks). In short: supply, current (195–202 µA), LSB (0.43–0.54 mV),
range (−8.7…−6.7 mV to 20.6…25.4 mV), DNL ≤ 0.19 LSB, INL ≤ 0.19 LSB,
monotonic (smallest step 0.81 LSB), pre-trim 3.5 / 3.1 mV and post-trim
0.146 / 0.145 mV rms, the register's 120 checks with no error, one hit per
pulse, and the schematic's delay (1.7–2.2 ns) and walk (0.42–0.64 ns) pass in
every corner and view; the extracted delay and walk rows fail (above).
