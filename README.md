# tuvk — a Tcl verification kit for analogue front ends on IHP SG13G2

tuvk signs off an analogue front end against its specification table: it
writes one ngspice deck per bench, corner and view from the designer's
hand-written benches, runs them in parallel, and prints a verdict table with
our limit and the brief's original figure side by side
(`build/<design>/verdicts.tsv`). It draws the layout with Magic Tcl scripts,
checks it with the process kit's KLayout DRC and LVS decks (and netgen),
extracts it with Magic, re-runs every bench on the extracted netlist, runs
Monte Carlo yield and the hand analysis, and writes a datasheet.

The reference design is the timing-pixel channel in `designs/refchan/`
(charge-sensitive TIA + gm-C AC coupling, 3.3 V devices): its specification
`spec.tsv`, corners `corners.tsv`, blocks `*.spice`, benches `benches/`,
layout scripts `layout/`, the milestone `MILESTONE.md` and the datasheet
`datasheet.md`. Another design is another folder (`make DESIGN=designs/<name> …`).

The reference designs, signed off by `make` and by `make test`:

- `designs/refchan/`: the channel above. Every row passes at tt/ff/ss/sf/fs in
  both views; one figure of the brief is still listed as not yet met
  (`unmet.tsv`: the output noise at 3.63 V and 85 °C in the PVT run, with its
  cause), so its datasheet says NOT SIGNED OFF and no release is cut.
- `designs/disc/`: the leading-edge discriminator with its per-pixel 6-bit
  threshold-trim DAC and trim register (issue 14; hand analysis, the
  hand-routed comparator cell and what extraction changed in its
  `MILESTONE.md`), at tt/ff/ss/sf/fs in both views, planted faults in
  `tests/cases/faults/disc/`.

In progress, outside `make test` (each folder's `MILESTONE.md` says where it
stands): `designs/refchan_hit/`, the channel from the sensor to the digital hit
(refchan and disc by reference; schematic view, its datasheet says so);
`designs/fasttia/`, the fast-TIA channel with a SiGe HBT input (issue 15;
refchan's benches through its pin map; layout drawn, DRC, LVS and PEX clean,
every row passing at tt/ff/ss in both views; outside CI for its time, and its
damping row, ours, fails at six hot PVT corners); `designs/scbase/`, the
switched-capacitor baseline with auto-zero (issue 16; layout drawn, DRC, LVS
and PEX clean; extracted at tt only so far, where its PSRR misses the brief,
listed in its `unmet.tsv`; its comparison with the gm-C stage, schematic view,
in `designs/scbase/comparison.md`).

## Two commands

On a machine with ngspice 45, Magic 8.3, KLayout 0.30, netgen and the
IHP-Open-PDK at `$PDK_ROOT` (default `/opt/pdk`; `$PYTHON_EXE` runs the
kit's `run_drc.py`/`run_lvs.py`), after cloning:

    make          # main job: sign off the reference designs (refchan, disc) and write their datasheet.md
    make test     # the CI check (also what .ci/run calls)

There is no separate set-up step: the first step of every make target
installs, with `apt-get` (through `sudo` unless you are root), the Debian
packages the kit needs when they are absent:

- `tcllib` — the kit is plain Tcl 8.6 and uses tcllib's `csv` (tables),
  `math::statistics` (Monte Carlo statistics) and `cmdline` (options);
- `gnuplot-nox` — the datasheet's plots.

ngspice, Magic and KLayout are run with `PDK=ihp-sg13g2` and `PDK_ROOT` set
for every child, so a login shell that names another PDK does no harm.

`make`, for each reference design, draws the layout, runs DRC (with the
guard-ring rule), LVS and the extraction, runs every bench at every corner of
set `main` on the schematic and the extracted netlist and, where the design
has them, at the 20 PVT corners (every process corner at both supply ends and
at −30 and 85 °C) on the schematic, the hand analysis, the per-row yield (40
Monte Carlo runs) and writes the datasheet (`make DESIGN=designs/<name>`: one
design). `make test`
runs the kit's own tests, the layout pipeline's tests, the same physical
checks, every bench at the typical and both extreme corners in both views
(with the 40-run offset Monte Carlo), the hand analysis, the planted faults,
the 40-run yield, a datasheet under `build/` held against the committed one,
and the same sign-off of a foreign channel (`tests/cases/designs/teamb_csa`,
another team's xschem drawing run through refchan's benches by its pin map)
and of the discriminator;
it ends with `N passed, N failed` under `.ci/run`. How long it takes on two
cores and on all: [BENCHMARK.md](BENCHMARK.md).

## Other targets

    make mc-full                 # 500 Monte Carlo runs: offset and per-row yield
    make layout | drc | lvs | pex | faults | hand
    make DESIGN=designs/<name> test

How a design plugs in (folder layout, `spec.tsv`, `corners.tsv`, benches,
the generated decks, yield, datasheet, faults): [kit/README.md](kit/README.md).
