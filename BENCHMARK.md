# How long the CI check takes

`CI=true bash .ci/run` (that is `make test`) on a fresh clone of this repository, on this
project's machine (8 cores, 24 GiB), measured with `time`. Two cores: `taskset -c 0,1`, with every
other process of the machine held on cores 2–7 (`taskset -a -p -c 2-7`) so that the two cores are
the run's alone. All cores: the second clone at the same time on the other six (`taskset -c 2-7`).
The kit runs as many ngspice jobs as the cores it is given (`nproc` honours the affinity).

The budget: 60 minutes on two cores (a later CI machine may have only two), and under 45 minutes
as the project grows (issue 11).

## This commit (disc in `make test`; the extraction's supply nets kept sparse; the jitter bench at 50 ns pairs)

`make test` signs off three designs: refchan, teamb_csa and disc (issue 14).

| cores | wall time | result |
|---|---|---|
| 2 (`taskset -c 0,1`, 5195885) | 30 min 56 s | 378 passed, 1 failed: disc's sheetcheck (pre- and post-trim dispersion at mc, extracted, 3.253 / 0.1332 mV against the stale sheet's 3.265 / 0.1393: the datasheet was written again, at 921a0e3, with this run's figures) |
| 6 (`taskset -c 2-7`, a second clone of 5195885 at the same time) | 14 min 52 s | 378 passed, 1 failed: disc's sheetcheck, against a datasheet written before the HBT kit change renamed child cells' inner nets in its extraction (written again since) |
| 6 (a third clone of the final head, afterwards) | 19 min 7 s (921a0e3) | 379 passed, 0 failed |

Where the time goes (the kit's own lines in the log):

| step | two cores | six cores |
|---|---|---|
| refchan: every bench at tt/ff/ss, schematic and extracted (78 decks) | 583 s | 244 s |
| of which the six jitter decks | 222–241 s each extracted, 60–71 s schematic | 235–244 s each extracted |
| refchan: 7 planted faults | 76 s | 54 s |
| refchan: 40-run per-row yield, schematic (240 runs) | 174 s | 55 s |
| teamb_csa: every bench at tt/ff/ss, schematic (33 decks) | 92 s | 48 s |
| teamb_csa: 40-run yield | 140 s | 45 s |
| disc: every bench at tt/ff/ss, both views, and the 40-run trimmed Monte Carlo (32 decks) | 404 s | 126 s |
| disc: 4 planted faults | 44 s | 25 s |
| disc: 40-run yield, schematic | 83 s | 29 s |
| kit tests, layout pipeline tests, DRC, LVS, PEX of refchan and disc, hand analysis, datasheets, sheetcheck | the rest | |

## What moved it, and what was done about it

| state | two cores | all cores |
|---|---|---|
| issue 9's sign-off (old refchan, 40-run yield in both views; that stop's note) | 30 min 12 s | 13 min 4 s (8 cores) |
| the start of this session (the same refchan, issue 11's and 13's kit work) | not measured | 9 min 5 s (8 cores) |
| + the new rows and teamb_csa, old refchan | 25 min 24 s | |
| + the redesigned refchan, yield in both views | on course for over 60 min (stopped: signoff 1213 s, the yield at 134 of 480 runs after 720 s) | |
| + make test's yield in the schematic view only (stop 17) | 30 min 38 s | 14 min 44 s (6 cores) |
| + refchan's XM1 at 80 fingers, the sparse supply extraction (below), the jitter bench at 50 ns pairs (a first run, disc's sheet not yet written again) | 36 min 59 s, with disc | |
| this commit | 30 min 56 s | 14 min 52 s (6 cores) |

The redesigned refchan's extracted netlist has 163 nodes, 921 resistors and 376 capacitors (the
old one 123, 647 and 146): its extracted decks take about three times as long, the jitter decks
and the gain bench's 2.5 µs transients most of all. `make test`'s yield now runs the schematic view
only; `make` (the committed datasheet) and `make mc-full` still run both views, and sheetcheck
holds the yield rows of the view this run has against the committed sheet. Decks start longest
first (the jitter decks), so no long deck starts last on two cores.

This stop: the reduction of the extraction joined every supply net's terminals pairwise (star-mesh
elimination of its inner nodes: refchan's vss held 1006 of the netlist's 1842 resistor ends, disc's
extraction 5254 resistors), a dense matrix on every Newton step. On a net with more than 16 kept
nodes it now eliminates only series nodes (kit/README.md, PEX rule 4): refchan 163 nodes / 921 R →
294 / 419, disc 495 / 5254 → 818 / 1492; refchan's extracted jitter deck 478–535 s → 266–310 s on
two cores, disc's extracted transfer deck 92 → 30 s. The jitter bench's pulse pairs come every 50 ns
instead of 100 and its noise-alone check runs 2 µs instead of 4 (the same 80 pairs; seeds 1–4 gave the
same spread of figures with both benches).

Not in `make test`, for their time: `make` (all 25 corners: 5 in both views, the 20 PVT corners in
the schematic; 24 min on 8 cores), `make mc-full` (500 runs), designs/fasttia (issue 15: its steps would add about 17 min on two
cores, its decks about as many deck-seconds as refchan's), designs/scbase and designs/refchan_hit
(issues 16 and 14: in progress).
