# scbase against refchan, row by row

Written by `tuvk compare -design designs/scbase -with designs/refchan` from the two runs' verdicts.tsv in one build root (run started: 2026-12-16 23:44 UTC and 2026-12-16 23:26 UTC). A cell is the value and its verdict against that design's own limit; `-` where a design has no such row or cell.

| row | brief | limit (scbase) | corner | view | scbase | refchan | unit |
|---|---|---|---|---|---|---|---|
| supply | 3.3 V ±10 % | 2.97..3.63 | tt | schematic | 3.3 PASS | 3.3 PASS | V |
| supply | 3.3 V ±10 % | 2.97..3.63 | ff | schematic | 3.63 PASS | 3.63 PASS | V |
| supply | 3.3 V ±10 % | 2.97..3.63 | ss | schematic | 2.97 PASS | 2.97 PASS | V |
| current | ≤ 1.5 mA | <=1.5 | tt | schematic | 1.386 PASS | 1.39 PASS | mA |
| current | ≤ 1.5 mA | <=1.5 | ff | schematic | 1.409 PASS | 1.415 PASS | mA |
| current | ≤ 1.5 mA | <=1.5 | ss | schematic | 1.36 PASS | 1.363 PASS | mA |
| gain | ≥ 4 mV/fC | >=4 | tt | schematic | 4.897 PASS | 5.365 PASS | mV/fC |
| gain | ≥ 4 mV/fC | >=4 | ff | schematic | 4.931 PASS | 5.31 PASS | mV/fC |
| gain | ≥ 4 mV/fC | >=4 | ss | schematic | 4.55 PASS | 5.057 PASS | mV/fC |
| rise | ≤ 1.5 ns at 9 fC | <=1.5 | tt | schematic | 1.104 PASS | 1.064 PASS | ns |
| rise | ≤ 1.5 ns at 9 fC | <=1.5 | ff | schematic | 0.9883 PASS | 0.9659 PASS | ns |
| rise | ≤ 1.5 ns at 9 fC | <=1.5 | ss | schematic | 1.257 PASS | 1.194 PASS | ns |
| noise | ≤ 1 mV rms | <=1 | tt | schematic | 0.865 PASS | 0.9519 PASS | mV |
| noise | ≤ 1 mV rms | <=1 | ff | schematic | 0.7914 PASS | 0.8454 PASS | mV |
| noise | ≤ 1 mV rms | <=1 | ss | schematic | 0.8799 PASS | 0.9926 PASS | mV |
| enc | - | <=0.25 | tt | schematic | 0.1766 PASS | 0.1774 PASS | fC |
| enc | - | <=0.25 | ff | schematic | 0.1605 PASS | 0.1592 PASS | fC |
| enc | - | <=0.25 | ss | schematic | 0.1934 PASS | 0.1963 PASS | fC |
| ktc | - | <=0.3 | tt | schematic | 0.09519 PASS | - | mV |
| ktc | - | <=0.3 | ff | schematic | 0.08813 PASS | - | mV |
| ktc | - | <=0.3 | ss | schematic | 0.1007 PASS | - | mV |
| jitter9 | ≤ 60 ps at 9 fC | <=60 | tt | schematic | 21.3 PASS | 20.38 PASS | ps |
| jitter9 | ≤ 60 ps at 9 fC | <=60 | ff | schematic | 17.35 PASS | 16.24 PASS | ps |
| jitter9 | ≤ 60 ps at 9 fC | <=60 | ss | schematic | 26.2 PASS | 25.48 PASS | ps |
| jitter3 | ≤ 200 ps at 3 fC | <=200 | tt | schematic | 48.29 PASS | 58.38 PASS | ps |
| jitter3 | ≤ 200 ps at 3 fC | <=200 | ff | schematic | 38.41 PASS | 46.99 PASS | ps |
| jitter3 | ≤ 200 ps at 3 fC | <=200 | ss | schematic | 62.29 PASS | 72.97 PASS | ps |
| walk | ≤ 100 ps | <=100 | tt | schematic | 2.3 PASS | 2.1 PASS | ps |
| walk | ≤ 100 ps | <=100 | ff | schematic | 2.3 PASS | 2 PASS | ps |
| walk | ≤ 100 ps | <=100 | ss | schematic | 2.7 PASS | 2.6 PASS | ps |
| highpass | 1–3 MHz | 1..3 | tt | schematic | 1.753 PASS | 1.343 PASS | MHz |
| highpass | 1–3 MHz | 1..3 | ff | schematic | 2.235 PASS | 1.552 PASS | MHz |
| highpass | 1–3 MHz | 1..3 | ss | schematic | 1.346 PASS | 1.14 PASS | MHz |
| undershoot | ≤ 2 % | <=2 | tt | schematic | 0.09138 PASS | 1.832 PASS | % |
| undershoot | ≤ 2 % | <=2 | ff | schematic | 0.1241 PASS | 1.941 PASS | % |
| undershoot | ≤ 2 % | <=2 | ss | schematic | 0.06529 PASS | 1.796 PASS | % |
| recovery | - | <=300 | tt | schematic | 10.12 PASS | 153.2 PASS | ns |
| recovery | - | <=300 | ff | schematic | 9.579 PASS | 139.8 PASS | ns |
| recovery | - | <=300 | ss | schematic | 12.32 PASS | 175.1 PASS | ns |
| offset | ≤ 2 mV | <=2 | mc | schematic | 0.01747 PASS | 1.155 PASS | mV |
| offset | ≤ 2 mV | <=2 | mcff | schematic | 0.2596 PASS | 1.137 PASS | mV |
| offset | ≤ 2 mV | <=2 | mcss | schematic | 0.1157 PASS | 1.176 PASS | mV |
| offset_az | - | <=0.5 | mc | schematic | 0.01747 PASS | - | mV |
| offset_az | - | <=0.5 | mcff | schematic | 0.2596 PASS | - | mV |
| offset_az | - | <=0.5 | mcss | schematic | 0.1157 PASS | - | mV |
| offset_raw | - | <=200 | mc | schematic | 64 PASS | - | mV |
| offset_raw | - | <=200 | mcff | schematic | 74.88 PASS | - | mV |
| offset_raw | - | <=200 | mcss | schematic | 56.66 PASS | - | mV |
| inject | - | -0.5..0.5 | tt | schematic | -0.008238 PASS | - | mV |
| inject | - | -0.5..0.5 | ff | schematic | 0.256 PASS | - | mV |
| inject | - | -0.5..0.5 | ss | schematic | -0.1161 PASS | - | mV |
| feed | - | <=3 | tt | schematic | 0.7262 PASS | - | mV |
| feed | - | <=3 | ff | schematic | 1.125 PASS | - | mV |
| feed | - | <=3 | ss | schematic | 0.9008 PASS | - | mV |
| psrr | ≥ 40 dB at 1 MHz | >=40 | tt | schematic | 44.36 PASS | 53.66 PASS | dB |
| psrr | ≥ 40 dB at 1 MHz | >=40 | ff | schematic | 44.58 PASS | 57.23 PASS | dB |
| psrr | ≥ 40 dB at 1 MHz | >=40 | ss | schematic | 41.67 PASS | 42.37 PASS | dB |
| rate | - | >=4 | tt | schematic | 9.255 PASS | - | MHz |
| rate | - | >=4 | ff | schematic | 11.76 PASS | - | MHz |
| rate | - | >=4 | ss | schematic | 7.519 PASS | - | MHz |
| droop | - | <=0.1 | tt | schematic | 0 PASS | - | mV |
| droop | - | <=0.1 | ff | schematic | 0 PASS | - | mV |
| droop | - | <=0.1 | ss | schematic | 0 PASS | - | mV |
| damping | - | 0.9..1.5 | tt | schematic | 1.116 PASS | 1.132 PASS | 1 |
| damping | - | 0.9..1.5 | ff | schematic | 1.088 PASS | 1.104 PASS | 1 |
| damping | - | 0.9..1.5 | ss | schematic | 1.152 PASS | 1.167 PASS | 1 |
| walk_le | - | <=700 | tt | schematic | 394.4 PASS | 362.8 PASS | ps |
| walk_le | - | <=700 | ff | schematic | 356.5 PASS | 335 PASS | ps |
| walk_le | - | <=700 | ss | schematic | 461.5 PASS | 413.8 PASS | ps |
| linearity | - | <=1 | tt | schematic | 0.03775 PASS | 0.03681 PASS | % |
| linearity | - | <=1 | ff | schematic | 0.04509 PASS | 0.04223 PASS | % |
| linearity | - | <=1 | ss | schematic | 0.003054 PASS | 0.001762 PASS | % |
| area | ≤ 150 × 150 µm | <=150 | - | layout | - ERROR | - ERROR | um |

![offset per run](comparison.png)

scbase: 40 runs, mean -0.006575, rms 0.01747; refchan: 40 runs, mean 0.3766, rms 1.155
