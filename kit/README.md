# tuvk kit: how a design plugs in

Data flows one way: spec table → decks per corner → ngspice → measures →
verdicts → datasheet. The kit never names a design; everything it knows about
one comes from the design folder (`DESIGN=designs/<name>`).

Entry point: `tclsh kit/tuvk.tcl <command> -design designs/<name> ?options?`
(the Makefile wraps it). Every generated file goes under
`build/<name>/` (`<name>` = the design folder's last component).

## A design folder

| file | what it holds |
|---|---|
| `design.tcl` | a Tcl dict (lines starting `#` are comments): `top` (the subcircuit the benches instantiate), `pins` (its ordered pin list), `netlist` (schematic SPICE files relative to the design folder, in include order), `views` (extra views, e.g. `extracted pex/refchan.spice`, a path relative to `build/<name>/`). The kit checks that each view's netlist defines `.subckt <top>` with exactly `pins`. |
| `spec.tsv` | the specification table (format below) |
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
- `brief` is the brief's figure exactly as the brief writes it (text).
- `revised` is `no` or `yes`; `yes` needs a `reason` (`-` or empty means none).
- `unit` `%` means the bench gives a fraction (0.02 = 2 %); `dB` is taken as is.
- `bench` names `benches/<bench>.spice`, or a producer step (a kit command
  such as `layout`, or any step that has written
  `build/<name>/<bench>/measures.txt`); a producer row is judged once, with
  corner `-` and view = the step's name, and is an ERROR while that file is
  missing. A bench that is neither is bad input (one line); leave such a row
  out with `-rows id,id,…` until its bench exists.
- `measure` is the name the bench echoes; for a Monte Carlo bench's per-run
  measure `x` the kit offers `x_n`, `x_mean`, `x_sigma` (sample), `x_min`, `x_max`
  (computed with math::statistics over all chunks).

## Corner list (`corners.tsv`)
`name mos res cap vdd temp sets reason` — `mos` a section of
cornerMOShv.lib (`mos_tt`, `mos_ff`, …, `mos_tt_mismatch` …), `res` of
cornerRES.lib, `cap` of cornerCAP.lib, `vdd` in V, `temp` in °C, `sets` a
comma list of the runs that use the corner (`test`, `main`, `mc`). `reason`
says why the corner is worst for something. Section names are checked
against the PDK's corner files.

Which corners a row runs at: ordinary benches at the corners of the chosen
set (`-set test|main`, or an explicit `-corners a,b`); Monte Carlo benches
(those with `@permeasures`) at the corners of set `mc`. `-set mc` runs the
Monte Carlo rows only (that is `make mc-full`).

## A bench (`benches/<bench>.spice`)
A normal ngspice deck written by hand: title line, the sensor, the supplies,
the `X` instance of the design's `top`, then ONE `.control … .endc` block with
the bench's own analyses and measures. The bench must not include models,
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
`-jobs` chunks (default `nproc`), one deck each in `<bench>/chunk<k>/`, with
seed = base (`-seed`, default 1) + k; the seeds are in `build/<name>/decks.tsv`
and in the verdict's note. The same `-runs`, `-jobs` and `-seed` repeat a run
exactly.

Optional `* @timeout S` sets the deck's time-out (default `-timeout`, 300 s).
The bench must not `quit`, and may not carry `.lib`, `.include` or `.temp`.

A deck is an ERROR (never a pass) when it times out, ngspice exits non-zero,
the console log says an analysis was aborted (`… simulation(s) aborted`,
`Fatal error`: on a failed transient ngspice still sets `meas` results to
0, so the log is checked first), the end mark is missing, or a declared
measure is missing, empty or not a number. The ERROR note names the deck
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

Options: `-set test|main|mc`, `-corners a,b`, `-rows id,id`, `-views
schematic,extracted`, `-jobs N`, `-timeout S`, `-runs N`, `-seed N`, `-spec
file`, `-cornerfile file`, `-build dir` (default `build`).

`verdicts.tsv` columns: `row corner view value unit limit brief verdict margin
note` — `limit` written `>=4`, `<=1.5` or `1..3` in `unit`; `margin` is the
distance to the nearest bound in `unit`, negative when outside; `note` holds
the ERROR reason or the Monte Carlo seeds. `run` deletes the old
`verdicts.tsv` before reading any input and writes the new one by rename.
