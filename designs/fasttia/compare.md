# refchan against fasttia, row by row

Written by `tclsh designs/fasttia/compare.tcl` from the runs; do not edit by hand.

fasttia: build/fasttia/verdicts.tsv (2026-12-16 23:05 UTC). refchan: refchan's committed datasheet (designs/refchan/datasheet.md).

Each cell: schematic / extracted (n/r: the view was not run). fasttia's spec rows (designs/fasttia/spec.tsv) in its order; its limit beside the row.

| row | fasttia limit | refchan tt | fasttia tt | refchan ff | fasttia ff | refchan ss | fasttia ss |
|---|---|---|---|---|---|---|---|
| supply | 2.97..3.63 V | 3.3 / 3.3 | 3.3 / n/r | 3.63 / 3.63 | 3.63 / n/r | 2.97 / 2.97 | 2.97 / n/r |
| current | <=1.5 mA | 1.39 / 1.371 | 1.241 / n/r | 1.415 / 1.393 | 1.262 / n/r | 1.363 / 1.346 | 1.217 / n/r |
| gain | >=4 mV/fC | 5.365 / 4.901 | 5.318 / n/r | 5.31 / 4.825 | 5.524 / n/r | 5.057 / 4.616 | 4.91 / n/r |
| rise | <=1.5 ns | 1.064 / 1.19 | 0.8282 / n/r | 0.9659 / 1.087 | 0.7438 / n/r | 1.194 / 1.325 | 0.9347 / n/r |
| noise | <=1 mV | 0.9519 / 0.8831 | 0.7996 / n/r | 0.8454 / 0.7797 | 0.7284 / n/r | 0.9926 / 0.9214 | 0.8296 / n/r |
| enc | <=0.25 fC | 0.1774 / 0.1802 | 0.1504 / n/r | 0.1592 / 0.1616 | 0.1319 / n/r | 0.1963 / 0.1996 | 0.169 / n/r |
| jitter9 | <=60 ps | 20.38 / 23.49 | 12.95 / n/r | 16.24 / 18.94 | 10.32 / n/r | 25.48 / 29.32 | 16.42 / n/r |
| jitter3 | <=200 ps | 58.38 / 67.23 | 37.12 / n/r | 46.99 / 54.43 | 30.2 / n/r | 72.97 / 83.58 | 46.53 / n/r |
| walk | <=100 ps | 2.1 / 2.3 | 4.2 / n/r | 2 / 2.3 | 3.8 / n/r | 2.6 / 3 | 4.2 / n/r |
| highpass | 1..3 MHz | 1.343 / 1.183 | 1.423 / n/r | 1.552 / 1.356 | 1.689 / n/r | 1.14 / 1.011 | 1.166 / n/r |
| undershoot | <=2 % | 1.832 / 1.76 | 1.49 / n/r | 1.941 / 1.866 | 1.523 / n/r | 1.796 / 1.768 | 1.45 / n/r |
| offset | <=2 mV | 1.155 / 1.144 | 1.05 / n/r | 1.137 / 1.122 | 1.042 / n/r | 1.176 / 1.171 | 1.06 / n/r |
| psrr | >=40 dB | 53.66 / 52.29 | 56.01 / n/r | 57.23 / 47.89 | 58.98 / n/r | 42.37 / 47.84 | 43.8 / n/r |
| damping | 1.45..2.4 1 | 1.132 / 1.067 | 1.581 / n/r | 1.104 / 1.026 | 1.555 / n/r | 1.167 / 1.12 | 1.605 / n/r |
| recovery | <=300 ns | 153.2 / 171.5 | 126.5 / n/r | 139.8 / 157.1 | 113.5 / n/r | 175.1 / 193.3 | 144.9 / n/r |
| walk_le | <=700 ps | 362.8 / 425.6 | 297.9 / n/r | 335 / 396 | 264.5 / n/r | 413.8 / 485 | 345.5 / n/r |
| jitter9_le | <=60 ps | 33.89 / 37.43 | 21.99 / n/r | 29.18 / 29.52 | 18.73 / n/r | 40.73 / 43.42 | 28.19 / n/r |
| jitter3_le | <=200 ps | 59.76 / 68.3 | 38.45 / n/r | 47.91 / 54.98 | 30.87 / n/r | 74.16 / 83.87 | 47.16 / n/r |
| linearity | <=1 % | 0.03681 / 0.02958 | 0.01937 / n/r | 0.04223 / 0.03438 | 0.02506 / n/r | 0.001762 / 0.01082 | 0.00394 / n/r |
| headroom | >=0.1 V | 0.4043 / 0.3728 | 0.4634 / n/r | 0.383 / 0.351 | 0.4854 / n/r | 0.2134 / 0.2145 | 0.2134 / n/r |
| jitter3_ref | <=67.2 ps |  | 37.12 / n/r |  | 30.2 / n/r |  | 46.53 / n/r |
| current_ref | <=1.37 mA |  | 1.241 / n/r |  | 1.262 / n/r |  | 1.217 / n/r |
| area | <=150 um | 148.2 | - |  |  |  |  |

Offset: corners mc / mcff / mcss (Monte Carlo). Area: the layout step (one value).

## Jitter against charge

![jitter against charge](compare/jitter.png)

Points: each channel's jitter bench at 3 and 9 fC (half-amplitude threshold), tt, per view run; line: fasttia's hand model (eq. 4.75 at the TIA output) over 1-12 fC.
