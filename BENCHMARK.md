# How long the CI check takes

`CI=true bash .ci/run` (that is `make test`) on a fresh clone of this repository, on this
project's machine (8 cores, 24 GiB), measured with `time`. Two cores: `taskset -c 0,1`, with every
other process of the machine held on cores 2–7 (`taskset -a -p -c 2-7`) so that the two cores are
the run's alone. All cores: the second clone at the same time on the other six (`taskset -c 2-7`).
The kit runs as many ngspice jobs as the cores it is given (`nproc` honours the affinity).

The budget: 60 minutes on two cores (a later CI machine may have only two), and under 45 minutes
as the project grows (issue 11).

## This commit (refchan redesigned, the rows of issue 12, teamb_csa through the pin map)

Both clones passed with byte-identical `verdicts.tsv` and `yield.tsv` for refchan and teamb_csa
(fixed seeds; the chunks and seeds do not depend on the core count).

| cores | wall time | result |
|---|---|---|
| 2 (`taskset -c 0,1`) | 30 min 38 s | 277 passed, 0 failed |
| 6 (`taskset -c 2-7`) | 14 min 44 s | 277 passed, 0 failed |
| 8 (a third clone, afterwards) | 14 min 41 s | 277 passed, 0 failed |

Where the two-core time goes (the kit's own lines in the log):

| step | two cores | six cores |
|---|---|---|
| refchan: every bench at tt/ff/ss, schematic and extracted (78 decks) | 1086 s | 499 s |
| of which the six jitter decks (noisy transients, started first) | 478–535 s each extracted, 98–113 s schematic: 1827 s of the 2172 deck-seconds | |
| refchan: 40-run per-row yield, schematic view (240 runs) | 183 s | 54 s |
| refchan: 7 planted faults | 78 s | 42 s |
| teamb_csa: every bench at tt/ff/ss, schematic (33 decks) | 203 s | 89 s |
| teamb_csa: 40-run yield | 128 s | 43 s |
| kit tests, layout pipeline tests (two clean layout and extraction runs each of devcell and refchan), DRC, LVS, PEX, hand analysis, datasheets, sheetcheck | the rest | |

## What moved it, and what was done about it

| state | two cores | all cores |
|---|---|---|
| issue 9's sign-off (old refchan, 40-run yield in both views; that stop's note) | 30 min 12 s | 13 min 4 s (8 cores) |
| the start of this session (the same refchan, issue 11's and 13's kit work) | not measured | 9 min 5 s (8 cores) |
| + the new rows and teamb_csa, old refchan | 25 min 24 s | |
| + the redesigned refchan, yield in both views | on course for over 60 min (stopped: signoff 1213 s, the yield at 134 of 480 runs after 720 s) | |
| + make test's yield in the schematic view only (this commit) | 30 min 38 s | 14 min 44 s (6 cores) |

The redesigned refchan's extracted netlist has 163 nodes, 921 resistors and 376 capacitors (the
old one 123, 647 and 146): its extracted decks take about three times as long, the jitter decks
and the gain bench's 2.5 µs transients most of all. `make test`'s yield now runs the schematic view
only; `make` (the committed datasheet) and `make mc-full` still run both views, and sheetcheck
holds the yield rows of the view this run has against the committed sheet. Decks start longest
first (the jitter decks), so no long deck starts last on two cores.

Not in `make test`, for their time: `make` (all 25 corners: 5 in both views, the 20 PVT corners in
the schematic; 24 min on 8 cores), `make mc-full` (500 runs), and designs/disc (about an hour with
its extracted view, issue 14).
