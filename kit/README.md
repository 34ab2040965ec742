# tuvk kit: how a design plugs in

Data flows one way: spec table → decks per corner → ngspice → measures →
verdicts → datasheet. The kit never names a design; everything it knows about
one comes from the design folder (`DESIGN=designs/<name>`).

Entry point: `tclsh kit/tuvk.tcl <command> -design designs/<name> ?options?`
(the Makefile wraps it). Every generated file goes under
`build/<name>/` (`<name>` = the design folder's last component).

## From your subcircuit to a datasheet (a newcomer's walk)

You have a CSA-type channel (sensor in, pulse out around a reference, a bias
current) as a SPICE `.subckt` or an xschem schematic. `tests/cases/designs/teamb_csa`
is a worked example: another team's xschem drawing whose pins are named and
ordered unlike refchan's, with a bias current that leaves the channel and a
positive-going output. You write five small files in one folder and bring no
bench:

1. **The circuit**: your `*.spice` blocks (process-kit devices only), or your
   `.sch` with a `.sym` beside the top (its pin order is the `.subckt`'s).
2. **`design.tcl`** (teamb_csa: 22 lines, most of them `op_sane`): `top`, `pins`
   in the subckt's order, `netlist {…}` or `schematic {top.sch}`, `benches
   {../../designs/refchan/benches}` (the kind's benches, relative to your folder),
   `op_sane` (what a sane DC point of your circuit is: supply current and a few
   inner nets, each with its reason), `yield_rows`, `yield_typical`,
   `datasheet_plots`; `hand_model` if your topology has one, `views` once you
   have a layout.
3. **`pinmap.tsv`** (7 lines): each pin of your subckt, the role the benches
   give it and what it needs (`vref voltage=1.65`, `ibias current=10u
   direction=out`, `output dc=vref polarity=positive`, …), below.
4. **`spec.tsv`** (one line per figure): the brief's rows, your limits, the
   bench and measure of each (copy refchan's and change what differs, with a reason).
5. **`corners.tsv`**: refchan's corner list serves; sets name which run uses a corner.

Then, from the repository root:

    make DESIGN=tests/cases/designs/teamb_csa signoff-test   # every bench at tt/ff/ss: the verdict table
    make DESIGN=tests/cases/designs/teamb_csa                # the main job: all corners, yield, datasheet.md
    make DESIGN=tests/cases/designs/teamb_csa test           # what CI runs for a design

The first verdict table of teamb_csa (tt only, `tclsh kit/tuvk.tcl run -design
tests/cases/designs/teamb_csa -corners tt`) takes about 90 s on this machine
after cloning (the xschem netlist is made on the way; the jitter bench is the
long one). Every mistake in those files is one line naming the file and line
(an unknown role, a pin your subckt lacks or leaves unconnected, a malformed
spec row or corner). Without `layout/` the kit runs the schematic view only and
the datasheet says so: no sign-off until the layout is drawn (below).

## A design folder

| file | what it holds |
|---|---|
| `design.tcl` | a Tcl dict (lines starting `#` are comments): `top` (the subcircuit the benches instantiate), `pins` (its ordered pin list), `netlist` (schematic SPICE files relative to the design folder, in include order) or `schematic` (an xschem top schematic, with its `.sym` beside it for the pin order: the kit netlists it with `xschem -n -s -q -x --rcfile <process kit xschemrc> --tcl {set top_is_subckt 1}` in the design folder into `build/<name>/xschem/<top>.spice`, again whenever a `.sch` or `.sym` of the folder is newer, and refuses a netlist that carries simulation lines such as `.lib` or `.control`), `benches` (bench folders, below), `hand_model` (the topology's hand model script), `views` (extra views, e.g. `extracted pex/refchan.spice`, a path relative to `build/<name>/`). Optional `nodeset` (bench node → volts, e.g. `{in 0.68 out 1.5}`): written into every deck as `.nodeset`, where ngspice's operating-point search starts (it changes no solution, it keeps ngspice off a diverged one). Required `op_sane`: what a physical operating point is (below). The kit checks that each view's netlist defines `.subckt <top>` with exactly `pins`. |
| `spec.tsv` | the specification table (format below) |
| `unmet.tsv` | the one list of figures of the brief not yet met (below); no file = an empty list |
| `pinmap.tsv` | the roles the shared benches use, mapped to the subckt's pins (below) |
| `corners.tsv` | the corner list (format below) |
| `*.spice` | the blocks, as `.subckt`s of process-kit devices only |
| `benches/<bench>.spice` | one hand-written bench per file |
| `layout/<cell>.tcl` | one Magic Tcl script per cell |

## Specification table (`spec.tsv`)
Tab-separated, `#` starts a comment line, first non-comment line is the header:

`id quantity cmp limit unit brief revised reason bench measure`

- `cmp` is `min` (value ≥ limit), `max` (value ≤ limit) or `range`
  (`limit` written `lo..hi`).
- `limit` is in `unit`; a measure comes out of ngspice in SI and the kit
  scales it by the unit's SI factor (kit/units.tcl lists the units it knows;
  an unknown unit is a malformed row).
- `brief` is the brief's figure exactly as the brief writes it (text); `-`
  marks a row of ours that the brief does not have (its `reason` says why
  it is there; the datasheet prints it in the brief's column).
- `revised` is `no` or `yes`; `yes` needs a `reason` (`-` or empty means none).
- `unit` `%` means the bench gives a fraction (0.02 = 2 %); `dB` is taken as is.
- `bench` names `benches/<bench>.spice`, or a producer step (a kit command
  such as `layout`, or any step that has written
  `build/<name>/<bench>/measures.txt`); a producer row is judged once, with
  corner `-` and view = the step's name, and is an ERROR while that file is
  missing. A bench that is neither is bad input (one line); leave such a row
  out with `-rows id,id,…` until its bench exists.
- `measure` is the name the bench echoes; for a Monte Carlo bench's per-run
  measure `x` the kit offers `x_n`, `x_mean`, `x_sigma` (sample), `x_rms` (sqrt of the mean square: a systematic shift and the spread together), `x_min`, `x_max`
  (computed with math::statistics over all chunks).

## The pin map (`pinmap.tsv`, kit/pinmap.tcl)
Benches are written against roles, not against one design's pins, so one set of
benches serves every channel of a kind. `pinmap.tsv` (tab-separated, `#`
comments, header `role pin needs`) maps each pin of the design's subckt to the
role it plays and says what the role needs:

| role | needs | what the bench does with it |
|---|---|---|
| `input` | `sensor` | the sensor model (detector capacitance, current pulse) hangs on it |
| `output` | `dc=vref polarity=positive\|negative` | probed; the pulse's sign reaches the control block as `tuvk_polarity` (+1 or -1) |
| `vref` | `voltage=<V>` | driven at `.param tuvk_vref` |
| `ibias` | `current=<A> direction=in\|out` | a current source of `.param tuvk_ibias` (positive: into the pin) |
| `vdd` | `supply` | the corner's supply |
| `vss` | `ground` | ground |
| `tie_high`, `tie_low` | `-` | an enable or mode pin tied to the bench's vdd or vss node (any number) |
| `clock` | `period=<s> duty=<0..1>` | driven by the kit's own pulse source (below); a bench may wire `clock=<node>` to drive it itself |

A clocked channel (a switched-capacitor stage, `designs/scbase`) has one clock pin, role `clock`.
The clock source lives in the bench, never in the block: every deck of such a design gets
`Vtuvk_clk tuvk_clk 0 pulse({vdd} 0 5.03n 1n 1n <period·(1−duty)−1n> <period>)`, and a bench that
does not wire `clock` gets its pin on node `tuvk_clk`. The clock is high (the phase in which a
switched-capacitor block runs its auto-zero) at the operating point and until 5.03 ns (off the 200 ps grid of the jitter benches' noise
sources: a breakpoint on it stopped ngspice), so every
analysis at the operating point (`op`, `ac`, `noise`) sees that phase settled and every transient
starts in it; then it is low for `period·(1−duty)` and high for `period·duty`, edge midpoints apart,
1 ns edges. The bench reads `.param tuvk_clk_period`, `tuvk_clk_duty`, `tuvk_clk_start` (5.03 ns) and
the same names as control vectors, to place its pulses against the phases. refchan's benches run
unchanged on such a channel where an analysis means the same with the clock (`supply`, `damping`,
`walk`, `ac`: the auto-zero phase's corner); a kind of benches written for clocked stages lives in
the design's own bench folder, first in design.tcl's `benches` (designs/scbase/benches: gain, noise,
psrr, jitter, Monte Carlo offset, charge injection, rate), by role so another clocked channel reuses
them (`tests/pinmap.test`: pinmap-4, pinmap-5).

A bench calls the design as `X<name> @dut role=node role=node …`; the kit
writes the call with the subckt's own pins in their own order. One line,
naming the file and line, for: an unknown role, a pin the subckt lacks, a pin
mapped twice, a role mapped twice, a need missing, unknown or out of range, a
pin left unconnected (no line maps it), a role the bench wires that the map
lacks (an unmapped role), a pin whose role the bench does not wire, and a bench
that calls `@dut` in a design without a pin map (`tests/pinmap.test`). A
design's bench folders are design.tcl's `benches` (relative to the design
folder, searched in order, default `benches`): a channel names the kind's shared
folder after its own.

## The list of figures not yet met (`unmet.tsv`, kit/unmet.tcl)
`row brief corners reason`, tab-separated, `#` comments: every row whose brief figure
the design does not yet meet as the brief writes it, and the corners (a comma list of
corners.tsv names) where it misses it. A listed row must be a row of `spec.tsv`, quote
its `brief` exactly and not be `revised` (it is judged against the brief's own figure).
A FAIL of a listed row at one of its corners is the only verdict a check may report
without failing: `run` counts it apart (`verdicts: … PASS, … FAIL, … ERROR, N FAIL
listed as not yet met`) and its exit status ignores it; a FAIL of the same row at
another corner is a FAIL like any other, and an ERROR is still an ERROR. A listed row
that a run judged at some of its corners and that PASSES at every one of them fails
the run (the list only shrinks: remove the row or correct its corners); a run that
judged none of its corners (CI's set test, for a row missed only at corners of make's
PVT run) says so and holds nothing against the list. `tclsh kit/tuvk.tcl unmet -design
… ?-pvt build/pvt?` prints the list (`unmet:` lines) with each row's worst value at its
corners in the build's run (and the PVT run's), its corner and view; `make` and `make
test` end with it and `.ci/run` prints it again just before its count. The datasheet
of a design with listed rows says NOT SIGNED OFF with the list (exit 0 if nothing else
is wrong), and `make release` refuses while the list holds a row.

## Operating points (`op_sane`, kit/opcheck.tcl)
Every operating point a figure is taken from is checked, in every corner,
view and Monte Carlo run. design.tcl's `op_sane` is a list of triples
`quantity {lo hi} reason`, SI: `v(<net>)` the voltage of a net of the top
subckt (a pin: the bench node wired to it; an inner net of the top cell:
`<instance>.<net>`, which the extracted view names alike), `i(<pin>)` the DC
current into a pin, from the one voltage source the bench wires to it. Look
at currents and internal nodes, not only at the output: a diverged solution
can land near the right output voltage.

The kit rewrites each bench body: after every `op` it records the window
quantities, after every `tran` their first point (the transient's operating
point), and before every other analysis (`ac`, `noise`, `dc`, `pz`, `tf`,
`sens`, …) it runs an `op`, records it and destroys its plot (ngspice solves
the same operating point from the same state for that analysis). Records go
to `opcheck.txt` in the deck folder: `check run quantity value`; `run` counts
the resets of a Monte Carlo bench's own loop (each run starts with `reset`)
or is the yield loop's run.

A deck with a value outside its window is run again in its folder by the
next route, with the same seeds (route 1's files kept as
`*.route1.*`): route 2 finds every operating point by a transient in which
the supplies ramp up (`optran 0 0 0 100n 20u 2u`, issued again after every
`reset`, which forgets it), route 3 by gmin and then source stepping without
the nodeset (`.options noopiter`). If route 3 is still outside, the row is an
ERROR naming the route count, the run, the seed, the operating point, the
quantity, its value and window, and the deck folder: never a value.
`decks.tsv` gives each deck's route; a value from a later route says
`N run(s) re-solved: <route>` in its verdict note, and `run` prints
`op checks: N operating points checked …; K run(s) re-solved …`.
`tests/cases/designs/latch` (three DC solutions, a misleading nodeset) is the
test case (`tests/opcheck.test`).

## Corner list (`corners.tsv`)
`name mos res cap vdd temp sets reason` — `mos` a section of
cornerMOShv.lib (`mos_tt`, `mos_ff`, …, `mos_tt_mismatch` …), `res` of
cornerRES.lib, `cap` of cornerCAP.lib, `vdd` in V, `temp` in °C, `sets` a
comma list of the runs that use the corner (`test`, `main`, `mc`). `reason`
says why the corner is worst for something. Section names are checked
against the PDK's corner files.

A column may also read `<section>_stat+mismatch` (e.g. `mos_tt_stat+mismatch`,
`res_typ_stat+mismatch`, `cap_typ_stat+mismatch`): global process variation
and per-instance mismatch together, both redrawn by every `reset`. Loading the
PDK's `_stat` and `_mismatch` sections both does not work (the second one
resets the process parameters to nominal, or its device subcircuits are
ignored as redefinitions, so nothing varies); the kit instead writes the
`_stat` section's `.param` lines and statistics file, then the model files of
the `_mismatch` section in place of the nominal ones, all read from the PDK's
corner files. The set `yield` names the one corner `tuvk yield` runs at.

Which corners a row runs at: ordinary benches at the corners of the chosen
set (`-set test|main|pvt`, or an explicit `-corners a,b`); Monte Carlo benches
(those with `@permeasures`) at the corners of set `mc`. `-set mc` runs the
Monte Carlo rows only (that is `make mc-full`).

The set `pvt` (refchan: every process corner tt/ff/ss/sf/fs, its R and C
corners as the named corner has them, at both supply ends 2.97 / 3.63 V and
both temperature ends −30 / 85 °C: 20 corners) is `make`'s PVT run: `tuvk run
-set pvt -views schematic -producers 0 -build build/pvt`, in its own build root beside the
main run (`-producers 0`: without the rows of producer steps such as `layout`, which that root has not run), whose worst cell per row the datasheet adds (`-pvt build/pvt`).
`make test` keeps tt and the two extremes.

## A bench (`benches/<bench>.spice`)
A normal ngspice deck written by hand: title line, the sensor, the supplies,
the `X` instance of the design's `top` (by its pins, or by role as `X<name> @dut
role=node …` through the pin map), then ONE `.control … .endc` block with
the bench's own analyses and measures.

refchan's benches are written by role and serve every CSA-type channel
(`tests/cases/designs/teamb_csa` runs them unchanged): they drive `vref` at
`{tuvk_vref}` and the bias at `{tuvk_ibias}`, judge the pulse as `dev =
tuvk_polarity*(v(out) - baseline)` (positive for either output polarity), count
the bias current in the channel current only when it enters the channel, and
probe one inner net by the kind's name: the CSA output `csa_out` of the top cell
(`v(xch.csa_out)`, damping bench; the same name in both views, as op_sane's
inner nets). The leading-edge rows read one fixed threshold, 6 mV past the
baseline, in jitter.spice and walk.spice alike (the reason is in jitter.spice). The bench must not include models,
set temperature or name the supply value: the kit writes those per corner.
The kit turns the bench into `build/<name>/<view>/<corner>/<bench>/deck.spice`:

1. after the title line it inserts the corner's `.lib` lines (absolute paths
   into `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`), the view's netlist
   `.include`, `.param vdd=<V>` and `.temp <°C>`;
2. it wraps the bench's control body in `kit/templates/control.tpl`, which
   sets these variables before the body runs:
   `tuvk_corner`, `tuvk_view` (strings: `$tuvk_corner`), and the vectors
   `tuvk_vdd`, `tuvk_temp`, `tuvk_seed`, `tuvk_runs` (Monte Carlo runs for
   this deck, 1 otherwise); it calls `setseed <seed>` and starts
   `measures.txt`; after the body it writes every declared measure and an
   end mark `tuvk_done 1` to `measures.txt`;
3. it copies `libs.tech/ngspice/.spiceinit` beside the deck and runs
   `ngspice -b deck.spice` in that folder with `PDK=ihp-sg13g2`, `PDK_ROOT`
   set, under a time-out.

A bench declares what it produces with a comment line
`* @measures name1 name2 …`. Values are control-language vectors of those
names, in SI units. A bench that produces one value per Monte Carlo run
echoes its own lines `echo "name $&name" >> measures.txt` inside its loop
and declares them with `* @permeasures name …` (the template does not echo
those again). Each run of the loop must start with `reset`: that is what
draws new mismatch values from the seeded generator (the first parse is not
seeded). `-runs N` (else the bench's `* @runs N`, else 100) is split into
chunks of at most 10 runs, one deck each in `<bench>/chunk<k>/`, with
seed = base (`-seed`, default 1) + k; the seeds are in `build/<name>/decks.tsv`
and in the verdict's note. The chunks do not depend on `-jobs` (how many run
at once), so the same `-runs` and `-seed` repeat a run exactly on any machine.

Optional `* @timeout S` sets the deck's time-out (default `-timeout`, 300 s).
The bench must not `quit`, and may not carry `.lib`, `.include` or `.temp`.

A deck is an ERROR (never a pass) when it times out, ngspice exits non-zero,
the console log says an analysis was aborted (`… simulation(s) aborted`,
`Fatal error`: on a failed transient ngspice still sets `meas` results to
0, so the log is checked first), the end mark is missing, or a declared
measure is missing, empty or not a number. One abort is not held against a
deck: ngspice 45 at times ends a transient that has already reached its stop
time with one more step of ~1e-23 s and reports "Timestep too small; time =
<stop>" (seen on extracted netlists); an abort whose time equals the stop
time of one of the deck's `tran` lines is that, any other abort is an ERROR
(`tests/runner.test` abort-1). The ERROR note names the deck
folder; `ngspice.log` there holds the console.

Other files a bench writes (waveforms for plots with `wrdata`) go in its
own deck folder, by relative name: no two jobs share a folder.

## Commands of the core

`tclsh kit/tuvk.tcl <command> -design designs/<name> ?options?`

| command | does |
|---|---|
| `check` | reads spec, corners, design and benches; one line on the first problem |
| `decks` | writes the decks of a run without simulating (paths printed) |
| `run` | writes, simulates (parallel, `-jobs`, default nproc) and judges; prints the table; writes `build/<name>/verdicts.tsv` and `decks.tsv`; exit 1 on any FAIL/ERROR, 2 on bad input |
| `commands` | lists the commands the kit knows |
| `yield` | Monte Carlo (process and mismatch) per spec row: see Yield below |
| `datasheet` | writes `<design>/datasheet.md` and its plots: see Datasheet below |
| `sheetcheck` | the committed datasheet's figures against the build's run: every cell both have and every yield row must be the same; exit 1 on a difference |
| `unmet` | prints the list of figures not yet met with the run's worst values; exit 1 when a listed row now passes |
| `release` | `-version V`: tags `<name>-V` (see Release below) |

Options: `-set test|main|mc`, `-corners a,b`, `-rows id,id`, `-views
schematic,extracted`, `-jobs N`, `-timeout S`, `-runs N`, `-seed N`, `-spec
file`, `-cornerfile file`, `-build dir` (default `build`), `-producers 0|1` (0 leaves out the rows of producer steps).

`verdicts.tsv` columns: `row corner view value unit limit brief verdict margin
note` — `limit` written `>=4`, `<=1.5` or `1..3` in `unit`; `margin` is the
distance to the nearest bound in `unit`, negative when outside; `note` holds
the ERROR reason or the Monte Carlo seeds (and the runs a later route
re-solved). `run` deletes the old `verdicts.tsv` before reading any input and
writes the new one by rename. `decks.tsv` columns: `deck seed runs rc seconds
route`. Decks start longest first: by the time-out the bench declares
(`@timeout`; a yield chunk's times its runs), the extracted view before the
schematic among equals, so no long deck starts last on a small machine.

## Yield (`yield`, kit/yield.tcl)

`tclsh kit/tuvk.tcl yield -design designs/<name> -runs N -seed S ?-views
schematic,extracted? ?-jobs J?` runs a Monte Carlo with process and mismatch
at the corner of set `yield`, in each view with the same draws, and judges
every spec row per run and view. design.tcl keys: `yield_rows` (rows re-run in
every run, cheap benches) and `yield_typical` (corner whose main-run verdict
stands in for every other row, e.g. a slow jitter bench; such rows show N = 1
and their source). An ordinary bench gives one value per deck, so the kit
loops its control body `tuvk_runs` times: each run starts with `setseed
1000*s+r; reset` (s the chunk seed, r the run) and every `reset` of the bench
body is preceded by the same `setseed`, so all analyses of one run (e.g. the
9 fC and 10 fC pulses of a bench) see the same device draw, and run r of
chunk s is the same device in every looped bench; the measures are echoed per
run and the run's plots destroyed. A Monte Carlo bench (`@permeasures`) runs
its own loop; its row `x_rms` is judged per run on |x|. Chunks, seeds and the
strict deck checks are the kit's (`-runs` split into decks of at most 10 runs, seed
base+k). Progress: runs done / total every
few seconds.

Writes `build/<name>/yield.tsv` (`row view quantity unit limit source n pass
pass_pct ci95_lo ci95_hi mean sigma cpk seeds note`: pass percentage with its
95 % Wilson interval, mean and sample sigma in the row's unit, Cpk one-sided
for `min`/`max` and the worse side for `range`; a row without Monte Carlo
takes the main run's verdict at `yield_typical` in the same view),
`yield/<view>/<row>.dat` (chunk seed, run, judged value, measure) and
`yield/run.tsv` (`runs seed jobs corner views seconds`). Exit 1 when a row is an
ERROR (it needs the main run's verdicts.tsv for the `yield_typical` rows).

## Datasheet (`datasheet`, kit/datasheet.tcl, kit/plots/*.gp)

`tclsh kit/tuvk.tcl datasheet -design designs/<name> ?-out dir? ?-draft?` writes
`<design>/datasheet.md` and `<design>/datasheet/*.png` from this run's tables
only: `build/<name>/run.tsv`, `verdicts.tsv`, `decks.tsv`, `measures.tsv`,
`data.tsv`, `yield.tsv` and `hand/sweep_<corner>.tsv`. `run` writes
`measures.tsv` (`view corner bench measure value`, every measure of a
single-deck bench) and copies every data file a bench wrote in its deck folder
(`wrdata` files) to `build/<name>/data/<view>/<corner>/<bench>/`, listed in
`data.tsv` (`view corner bench file`); the plots take the schematic view at
`yield_typical`. The datasheet never reads a deck folder or re-runs a model. The
table shows every spec row: brief figure, our limit (with the reason when
revised), the value per corner as `schematic / extracted`, worst margin and
verdict; with `-pvt <root>` (what `make` passes) the PVT run's worst cell of each row
with its corner and how many cells pass (a PVT run older than the main run is bad input,
a FAIL or ERROR there puts NOT SIGNED OFF up as any other); then the yield table, the plots and the provenance (git revision and
dirty flag, ngspice / Magic / KLayout / netgen / gnuplot versions as the tools
report them, the process kit's CHANGELOG head and a sha256 of its ngspice
models, seeds, dates, wall times).

Plots come from design.tcl key `datasheet_plots`, triples `name kind spec`:

| kind | spec | draws |
|---|---|---|
| `wave` | `bench file title …` | `wrdata` files (time, v) of benches, one trace each |
| `noise` | `bench file` | a `wrdata` of `onoise_spectrum`, log-log |
| `ac` | `bench file measure` | a `wrdata` of the transfer magnitude, the measure (a corner, Hz) marked |
| `jitter` | `bench {measure charge row} …` | the bench's jitter measures at their charges, the rows' limits, and the hand model's jitter curve over Q that `tuvk hand` wrote at `yield_typical` (`hand/sweep_<corner>.tsv`; run `tuvk hand -corners <it>` after `run`) |
| `walk` | `bench file` | lines `charge t_le t_cfd`, relative to the largest charge |
| `hist` | `row` | `yield/schematic/<row>.dat` with the row's limit (±limit for an `x_rms` row) |
| `layout` | `{}` | `build/<name>/layout/<top>.png`, downscaled to 480 px |

Data must come from this run: the run's tables; yield and hand results no
older than the main run's start (`run.tsv`). A plot without such data is left out and named. Any FAIL, ERROR, row not
run, missing view, yield ERROR or missing plot puts a **NOT SIGNED OFF**
banner with the reasons at the top and exits 1. A missing or stale table
(verdicts, decks, yield) is one line, exit 2, and the old datasheet is removed
(said in that line). The datasheet and the plot folder are written by rename.

A committed datasheet comes from a clean tree only: writing into the design
folder from a tree with uncommitted changes (other than the datasheet's own
`datasheet.md` and `datasheet/`) is refused with one line, the old sheet left
as it was, unless `-draft` (`make DRAFT=1`); a sheet written from such a tree
(also with `-out`) says **DRAFT** in its first line and lists the paths in its
provenance. `make test` writes its sheet under `build/` and then runs
`sheetcheck`: at the fixed seeds the committed sheet's cells (every corner and
view this run has) and yield rows must be this run's, character for
character, so a committed sheet that a design change made stale fails CI
until `make` is run on the clean commit and the sheet committed.

## Release (`release`, kit/release.tcl)
`make release VERSION=x` (after `make` on a clean commit) tags
`<name>-x` with an annotated tag naming the commit and its datasheet. It is
refused, with every reason, while the tree has uncommitted changes, while
`unmet.tsv` holds a row, when the committed datasheet is missing, not signed
off or a DRAFT, when it disagrees with the build's run (`sheetcheck`), or
when the tag exists.

## Hand analysis (`hand`, kit/hand.tcl, a topology's model)

The kit knows no topology: a design names its topology's hand model in
design.tcl, `hand_model ../../topologies/cstia/hand.tcl` (relative to the design
folder). A model script defines, in namespace `::tuvk::hand::model`, the
variables `inputs` (names, SI; `T` is the corner's temperature in K),
`results`, `compared` (figure, unit pairs set beside an ngspice measure
`sim_<figure>`), `sweeps` (`{figure input from to points}` curves for the
datasheet) and the proc `figures {inputs-dict}` returning a dict of results.
A second topology (a fast TIA, a shaper) brings its own script; the kit calls
every model through this one interface. `topologies/cstia/hand.tcl` is the
CS-TIA of seed 000 (sec. 3, 4.1, app. A, eq. 5.3); run alone,
`tclsh topologies/cstia/hand.tcl gm … RD … Rf … Cf … Cin … CL … gamma … T … Q …`
(any order, SI) prints its figures; bad input is one line, exit 2.

`tuvk hand -design designs/<name> ?-corners a,b?` (default: set `test`) runs
`benches/hand.spice` per corner through the kit's decks and runner. The bench
declares the model inputs as `hand_<input>` (T excepted) and the ngspice
figures as `sim_<figure>`, all SI. The report (also
`build/<name>/hand/report.txt` and `report.tsv`) sets hand beside ngspice with
their ratio; a figure off by more than 30 % prints its reason from
`<design>/hand_notes.tsv` (`figure explanation`, tab-separated) or `(no
explanation written)`. Exit 1 on such a gap or on any ERROR (a missing
measure). It also writes the model's curves at each corner,
`hand/sweep_<corner>.tsv` (`figure input x y`), which the datasheet plots.

## Layout, DRC, LVS, PEX (`layout`, `drc`, `lvs`, `pex`)

`make layout drc lvs pex` (or `tclsh kit/tuvk.tcl <step> -design designs/<name>`) draws
the design with Magic from `layout/<cell>.tcl`, checks it with the process kit's KLayout
decks and extracts it with Magic. Every output goes under `build/<name>/<step>/`.

| step | writes | passes when |
|---|---|---|
| `layout` | `layout/<top>.gds`, `<top>.png`, `mag/*.mag`, `measures.txt` (`bbox_w`, `bbox_h`, `bbox_side`, `area`, SI) | Magic and KLayout ran; the spec row with bench `layout` judges the size |
| `drc` | `drc/summary.txt`, `measures.txt` (`drc_errors`, `guard_ring`, `drc_seconds`) | the full deck (`--no_density --antenna`, nothing else off) reports 0 errors and the guard-ring rule passes |
| `lvs` | `lvs/summary.txt`, `measures.txt` | KLayout LVS (flat, strict pins) and netgen both match, sizes included |
| `pex` | `pex/<top>.spice` (`.subckt <top> <pins>`, reduced as below), `summary.txt`, `measures.txt` (`pex_nodes`, `pex_caps`, `pex_res`, `pex_devs`, `pex_op`, `pex_seconds`) | no floating node, no negative capacitance, and the `.op` check converges |

Keys of `design.tcl` for these steps:

- `ground` — the net the guard rings must be tied to (default `vss`);
- `guarded` — instance paths of devices that need a closed ptap guard ring, e.g.
  `{Xcsa/XM1}`; the last name also matches the rows of a folded device
  (`XM1_r0`, `XM1_r1`, … as `mosarray` names them);
- `pex_bias` — pin → DC volts for the `.op` check of the extracted view against
  the schematic (the other pins float);
- `pex_isrc` — optional pin → DC amps into the pin for that check (e.g.
  `{ibias 10e-6}`, a bias current without which the circuit is off).

### PEX: what is extracted and how it is reduced

Magic (kit/phys/magic_extract.tcl) extracts the flattened top cell twice from one `extract all`:
with resistance (`extresist all`, `ext2spice extresist on`: devices on their terminal nodes,
every net's resistor network) and without (`ext2spice` alone: every net one node, ground and
coupling capacitances). kit/phys/reduce.tcl builds the netlist from both; its header gives the
rules in full:

1. **R on every net.** No net is left out by name or threshold.
2. **C from the C-only run.** Magic 8.3.629's `extresist` turns the coupling capacitances of
   every net it networks into capacitances to ground (e.g. 212 fF pbias–vdd became pbias–vss,
   the PMOS gates stopped tracking vdd: PSRR 30 dB instead of 38) and drops that net's own
   ground capacitance; where only one side of a coupling is networked it writes the coupling
   twice. Its per-tile split also gives negative capacitances (-0.0084 fF on csa_out, an rnode
   of the R run, not the resistor body). So every capacitance comes from the C-only run (totals
   exact, couplings kept); the R run's rnode capacitances only say where along a net it sits.
   Each net's capacitances sit on its kept node of largest rnode weight (spreading them over all
   kept nodes changed no refchan figure by 0.1 % and doubled the time). A negative capacitance
   stops `pex`.
3. **Parallel fingers merged.** MOS fingers with the same model, size and nets are one
   device: on each net their terminal nodes are tied, the resistance spread that the tie
   removes goes back as one series resistor `Req - Rtie` (Req = mean of the transfer
   resistances among the fingers, the resistance to their mean voltage: DC drop, thermal noise
   4kT·Req and Elmore delay of the fingers are kept), and the fingers become one instance with
   m = N and the mean ad/as/pd/ps (sums kept). Monte Carlo mismatch of one m = N instance has the
   spread of N independent fingers (the models scale by 1/sqrt(m·w·l)). `tests/phys/run.tcl`
   checks total W per model and the Req of a two-finger line.
4. **Nodes that are no terminal eliminated exactly** (star-mesh: resistances between the kept
   nodes unchanged), then resistances below 1 Ω **shorted** (ngspice's last transient step failed
   on 3 mΩ / 300 S conductances next to fF; ≤ about a mV at these currents).
5. **Inner net names.** `tuvk layout` writes `layout/netlabels.txt` (a child's connection point
   on each inner net of the top cell); `pex` labels the flattened copy with it, so the netlist
   has the schematic's `csa_out`, `pbias`, `vcas` (a bench may probe `v(xch.csa_out)` in both
   views). The GDS that LVS reads carries no such label.

6. **Deterministic.** Two clean runs of `layout` and `pex` (or `lvs`), in any build root or
   clone on one machine, write byte-identical `layout/<top>.gds`, `pex/<top>.spice` and LVS
   netlists (`lvs/<top>.cdl`, `lvs/netgen/<top>_layout.spice`; KLayout's
   `lvs/klayout/<top>_extracted.cir` but for its date line). Magic's extractor orders its cards
   and numbers a network's nodes (`vdd.t27`) by hash tables keyed on memory addresses, which
   moved between runs (address randomisation) and between build paths of other lengths; ngspice's
   solver path follows the card order (issue 11: one Monte Carlo run of the offset deck reached a
   non-physical operating point on one extraction and not on the other). So:
   - `reduce.tcl` first puts Magic's output in a canonical form: every network node is renamed
     `<net>.t<k>` / `<net>.n<k>` by its place in the circuit (colour refinement over nodes,
     resistor values and device terminals, from the pins, labels and nets; rnode position, then
     name, only between nodes the circuit cannot tell apart), and the cards are sorted; everything
     after (dict orders, floating-point sums) then repeats. The netlist holds no build path;
   - Magic's extraction runs with address randomisation off (`setarch <arch> -R`, where the
     kernel allows it) in a scratch folder of fixed path length under `/tmp` (copies of the cells,
     labels and script, relative paths, a fixed environment), so its raw files repeat as well;
   - netgen's layout netlist has its device cards sorted and renumbered, its pins sorted;
   - the GDS is written with zero dates (`gds2_write_timestamps` off). Magic's intermediate
     `<top>_magic.gds` and the `.mag` files keep their write times (Magic 8.3 has no option).
   `tests/phys/run.tcl` (determinism-1, determinism-2, reduce-3) checks devcell and refchan in two
   build roots and a scrambled copy of refchan's raw extraction.

`TUVK_PEX_FULL=1 tclsh kit/tuvk.tcl pex …` writes the unreduced netlist (every finger, every
node, capacitances spread by weight, same C source) to check the reduction against. refchan at tt
(this milestone's layout; full against reduced, the noise bench's 9 fC pulse and .noise, PSRR,
supply): charge gain 5.131 / 5.157 mV/fC (reduced +0.5 %), output noise 0.975 / 0.972 mV, PSRR
44.00 / 43.97 dB, supply current 1.317 / 1.319 mA; 1424 nodes, 1486 R (down to 1.1 mΩ), 286 device
instances before, 123 nodes, 647 R (≥ 1 Ω), 146 C, 31 devices after; the gain bench's 2.5 µs
transient on the full netlist did not end within 900 s (reduced: 30 s).

### Layout scripts

One Magic Tcl script per cell, `layout/<cell>.tcl`, in its own namespace with
`namespace path ::tuvk::lay` (do not `set` names that exist globally in Magic's
interpreter, e.g. `top`). The top cell is `layout/<top>.tcl`; children are
drawn when first placed. Sizes are never typed: every device comes from the
schematic instance of the same name. Helpers (kit/phys/magic_lib.tcl):

- `begin cell ?subckt?` — start a cell whose devices are the instances of
  `subckt` (default: the cell's own name; a leaf cell such as a matched pair
  names its block's subckt);
- `device inst x y ?-name n? ?-orient 90|180|270? ?gencell params?` — one
  generator device centred at x y, terminal rectangles returned;
- `mosarray inst x y ?-maxw um? ?-rows n? ?-gate right|left? ?-left um?` — a
  multi-finger MOS folded into rows (`<inst>_r<k>`), with S/D/G spines;
  `mosring inst ptap|ntap left bottom ...` puts it in a closed tap ring;
  `tie arr S` straps a spine to the ring, `term arr S|D|G top|bottom` brings a
  spine end up to metal3, `strap arr y` lays a low-resistance metal3 strap over
  the S spine (supply currents);
- `resends geo` — rppd terminals with the metal1 enclosure KLayout's CntB.h1
  needs; `ringvia ring side t` — metal1→metal3 on a tap ring;
  `shield shapes s g holes clip` — grounded metal3 guards and metal4 cover round
  a net drawn on metal3; `wire`, `via`, `viarect`, `rect`, `tapring`;
- `draw child` / `place child inst x y` / `conn net layer x y` / `at inst net`
  — hierarchy and connection points; `pin net layer x1 y1 x2 y2` labels a pin
  (top cell only: labels in child cells break KLayout's strict pin matching).

A cap_cmim larger than the Magic generator's default 30 µm clamp is drawn at its
schematic size (the deck's only MIM size limit is the area rule Mim.g).

## Planted faults (`faults`, kit/faults.tcl)

`make faults` (`tclsh kit/tuvk.tcl faults -design designs/<name> ?-faults dir? ?-jobs N? ?-build root?`)
plants each fault of `tests/cases/faults/<name>/*.fault` (or `-faults dir`) in a copy of the design
and runs only the check that should catch it; a fault is caught only when that check fails for
the fault's reason. A designer adds a fault by adding a file. A `.fault` file is a Tcl dict (`#`
comment lines):

| key | meaning |
|---|---|
| `what` | what is planted (text for people) |
| `check` | `spec`, `lvs`, `drc` or `guard_ring` |
| `expect` | what must fire: `FAIL` (spec: a FAIL of the row and no ERROR), `mismatch` (KLayout LVS reports the netlists differ, not a tool error), a rule name of the KLayout deck (drc), a device of `guarded` (guard_ring: its line says no closed ptap ring) |
| `row`, `set`, `corners`, `runs` | spec only: the row id and `tuvk run` options (e.g. `set mc`, `runs 40`) |
| `plant` | `{file <spice> inst <instance> from <token> to <token>}`: the token replaced on that instance's line of the copy |
| `patch` | Magic `.tcl` / KLayout `.py` files beside the fault file, given to `tuvk layout -patch` |

Each fault works in `<build>/faults/<fault>/`: the design copied to `src/<name>/` (plant made
there), results of `layout` and the check under `<name>/`, consoles in `<step>.log`. The patched
layouts run first, then every check, both through the kit's parallel runner (`-jobs` at once,
default nproc). The command prints the table fault / catcher / what fired / caught, writes
`<build>/<name>/faults.tsv` (`fault check expect fired caught`) and exits 1 if any fault slips
through, 2 on a bad fault file (one line naming it).

## Two designs side by side (`compare`, kit/compare.tcl)

`tclsh kit/tuvk.tcl compare -design designs/<a> -with designs/<b> ?-build build? ?-hist
mc_offset.offset? ?-corner mc? ?-view schematic? ?-out path?` reads both designs' runs in one build
root (run each first, with the same set) and writes `<out>.md`: one line per spec row of `a`, corner
and view, `a`'s value and verdict beside `b`'s cell of the row with the same id (`-` where `b` has
none), and `<out>.png`: the per-run values of one Monte Carlo measure (`-hist bench.measure`, every
chunk of the bench at `-corner`/`-view`, in the unit of `a`'s row that judges it) of both on one
histogram, with each one's runs, mean and rms under it. Default `<out>`: `build/<a>/compare_<b>`.
A missing run or Monte Carlo, or a measure no row of `a` judges, is one line (`tests/compare.test`).
designs/scbase/comparison.md (a switched-capacitor baseline against refchan's gm-C stage) is one.
