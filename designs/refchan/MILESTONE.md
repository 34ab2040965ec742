# refchan milestone: the specification table is fixed

Block: charge-sensitive TIA (`csa.spice`) + gm-C AC coupling with baseline
restorer and pole-zero cancellation (`gmc.spice`) + bias (`bias.spice`),
3.3 V SG13G2 devices only. Theory: seed 000 sections 3, 4.1 and appendix A.
Figures below were printed by ngspice in the runs of this milestone
(schematic view, `tclsh kit/tuvk.tcl run -design designs/refchan -set test`,
and `tclsh kit/tuvk.tcl hand -design designs/refchan`); corners: tt = mos_tt
3.30 V 27 °C; ff = mos_ff, res_bcs, cap_bcs, 3.63 V, −30 °C; ss = mos_ss,
res_wcs, cap_wcs, 2.97 V, 85 °C (`corners.tsv` gives the reasons).
The extracted view and the Monte Carlo yield are in `datasheet.md`.

## The design decision the brief asked to weigh: tau against the rise time

The brief wants tau long against the 1.2 ns collection time (the CS-TIA of
seed 000 §4.1, tau ≫ tc), and it wants a 10–90 % rise ≤ 1.5 ns at 9 fC.
A critically damped pair of poles convolved with this sensor pulse reaches
1.5 ns of rise at tau ≈ 2 ns (`../shared/notes`, table "Rise time vs tau");
tau ≫ 1.2 ns (say 5 ns) gives about 3 ns. Both cannot hold. **The rise-time
row wins**: a timing pixel is judged on jitter and walk, and a slower edge
costs slope for the same noise bandwidth saved. The CSA is critically damped
at tau = 1/wn = 1.6 ns (hand, eq. 3.19: wn = 6.2e8 rad/s at tt; ngspice AC
5.6e8 rad/s; zeta 0.92 hand, 1.02 ngspice), i.e. tau ≈ 1.3 tc, not ≫ tc.
Consequences, all visible in the hand-vs-ngspice report: the peak gain
Rf/(e·tau) (4.28) still holds within 5–9 %; the slope shortcut Q·gm/xi (4.21),
which assumes tau ≫ tc, overstates the real slope 1.7–2.1×, so the hand
jitter (5.3 with 4.21) is about half the simulated one. The pole-zero stage
then cancels the CSA's Rf·Cf tail pole and shortens the pulse, which brings
the rise to 0.86–1.07 ns and keeps the baseline restorer's undershoot small.

## Rows

Hand figures: `kit/hand.tcl` for the CSA (inputs from the ngspice operating
point of the real devices), and for the other rows the closed form written in
the row. "sim" = schematic, ngspice, this milestone's run.

| row | brief | hand analysis | sim tt | sim ff | sim ss | decision |
|---|---|---|---|---|---|---|
| supply | 3.3 V ±10 % | corners at 2.97 / 3.30 / 3.63 V | 3.30 V | 3.63 V | 2.97 V | confirmed: every row is judged at the corner's supply |
| current | ≤ 1.5 mA | 1.34 mA: M1 1.00 mA + follower 0.10 + gm-C stage 0.20 + references 4 × 10 µA + OTA 2 × 3 µA | 1.334 mA | 1.362 mA | 1.285 mA | confirmed |
| gain | ≥ 4 mV/fC | CSA Rf/(e·tau) = 3.59 mV/fC (4.28) × stage 2 RL/(1/gm6 + Zs) ≈ 1.4 at the pulse's 100 MHz = 5.0 mV/fC | 4.845 | 4.686 | 4.254 | confirmed |
| rise | ≤ 1.5 ns at 9 fC | CSA alone ≈ 1.3 ns at tau 1.6 ns (notes table), shortened by the pole-zero stage | 0.945 ns | 0.862 ns | 1.071 ns | confirmed (see the tau decision above) |
| noise | ≤ 1 mV rms | CSA output: A.10 0.14 mV; corrected A.18–A.20 0.59 mV; × stage 2 ≈ 1.4 → 0.8 mV | 0.937 mV | 0.817 mV | 0.911 mV | confirmed; tight: 6 % margin at tt, the M1 channel noise is at its floor for 1 mA and 6.6 pF (A.18) |
| jitter9 | ≤ 60 ps at 9 fC | 10.8 ps (5.3 with the 4.21 slope); ≈ 20 ps with the slope of the real pulse (half of 4.21 here) | 19.8 ps | 17.5 ps | 25.5 ps | confirmed |
| jitter3 | ≤ 200 ps at 3 fC | 3 × the 9 fC figure: 32 ps (4.21) / ≈ 60 ps (real slope) | 68.6 ps | 59.7 ps | 80.6 ps | confirmed |
| walk | CFD ≤ 100 ps over 3–10 fC | 0 ps: a linear channel's pulse shape does not depend on the charge, so a constant-fraction crossing does not move | 2.6 ps | 2.6 ps | 3.8 ps | confirmed (leading edge at 6 mV: 347 ps, for comparison) |
| highpass | 1–3 MHz | A2·Gm/(2π(Cc + Cgg)) = 1.0 × 11.7 µS / (2π · 1.06 pF) = 1.76 MHz (op values at tt) | 1.351 MHz | 1.684 MHz | 1.032 MHz | confirmed; the spread ff/ss = 1.63 comes from the weak-inversion Gm ∝ 1/T (−30 / 85 °C) and Cc ±10 % |
| undershoot | ≤ 2 % | upper bound of a first-order restorer: 2π f_hp · area/peak = 2π · 1.35 MHz · 3.3 ns = 2.8 % | 1.66 % | 1.93 % | 1.58 % | confirmed; tight at ff: undershoot grows with f_hp, and f_hp is highest at ff |
| offset | sigma ≤ 2 mV | Pelgrom: pair 4.5 mV·µm/√72 µm² · √2 = 0.75 mV, NMOS mirror 7 mV·µm/√40 µm² · √2 · gm3/gm1 (0.46) = 0.73 mV → 1.05 mV | 0.94 mV rms over 40 runs (mismatch only, tt) | – | – | confirmed; judged as rms = √(mean² + σ²) ≥ σ so that a systematic shift fails too |
| psrr | ≥ 40 dB at 1 MHz | the PMOS sources' gates are filtered to vdd, so vdd reaches out only through their output conductance: −20 log(gds·RL) | 44.7 dB | 47.5 dB | 42.4 dB | confirmed |
| area | ≤ 150 × 150 µm | the MIM caps alone take 36² + 26² + 26² + 16² + 10² = 3 004 µm² of the 22 500 µm² allowed; gate areas: M1 432 µm², M3 400 µm² | 141.1 µm side (layout) | – | – | confirmed |

## The two rows that pull against each other

Undershoot and the high-pass corner are tied by the area theorem of an AC
coupling: the restorer must return the pulse's area, so the undershoot is
about 2π·f_hp·(area/peak) of the peak. With f_hp ≥ 1 MHz at the slow corner
and the corner spread above (×1.63 from ss to ff), the fast corner sits near
1.7 MHz, and with this pulse (area/peak ≈ 1.8 ns after the pole-zero stage,
measured: 1.93 %/1.68 MHz) the undershoot is 1.9 %. Both brief figures hold,
with little margin; no limit was changed. Had they not, the physics above is
the reason a revision would have to quote.

The table therefore carries the brief's figures as our limits, `revised = no`
on every row, and is not changed again.
