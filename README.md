# tuvk — a Tcl verification kit for analogue front ends on IHP SG13G2

tuvk checks a front-end design against its specification table: it writes one
ngspice deck per bench, corner and view from the designer's hand-written
benches, runs them in parallel, and prints a verdict table with our limit and
the brief's original figure side by side (`build/<design>/verdicts.tsv`).
The reference design is `designs/refchan/`; another design is another folder
(`make DESIGN=designs/<name> …`).

## Two commands

On a Debian/Ubuntu machine with ngspice 45 and the IHP-Open-PDK (at
`$PDK_ROOT`, default `/opt/pdk`), after cloning:

    make          # main job: every bench at every corner of set main, then the datasheet
    make test     # the CI check: the kit's own tests, then the benches at the test corners

There is no separate set-up step: the first step of every make target
installs, with `apt-get` (through `sudo` unless you are root), the Debian
packages the kit needs when they are absent:

- `tcllib` — the kit is plain Tcl 8.6 and uses tcllib's `csv` (tables),
  `math::statistics` (Monte Carlo statistics) and `cmdline` (options);
- `gnuplot-nox` — datasheet plots.

ngspice is run with `PDK=ihp-sg13g2` and `PDK_ROOT` set for every deck, so a
login shell that names another PDK does no harm.

## Other targets

    make mc-full                 # the long Monte Carlo (MC_RUNS=1000 runs, split over the cores)
    make layout | drc | lvs | pex | faults
    make DESIGN=designs/<name> test
    .ci/run                      # runs `make test`, ends with "N passed, N failed"

How a design plugs in (folder layout, `spec.tsv`, `corners.tsv`, benches,
the generated decks): [kit/README.md](kit/README.md).
