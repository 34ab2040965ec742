# tuvk: `make` runs the main job, `make test` is the CI check. Run from the repository root.
# DESIGN picks the design folder: make DESIGN=designs/<name> <target>.
DESIGN      ?= designs/refchan
# Monte Carlo runs of the per-row yield: `make test` and `make` use YIELD_RUNS, `make mc-full` MC_RUNS
# (split over the cores, seeds base+k; the offset bench runs the same counts).
YIELD_RUNS  ?= 40
MC_RUNS     ?= 500
# What `make test` signs off: the kit's own tests (KIT_STEPS) once, then DESIGN_STEPS for each design of
# TEST_DESIGNS, in this order, every step even when one fails; each design's unmet step prints its list
# of figures not yet met. TEST_DESIGNS: the reference channel, a foreign channel (another team's
# xschem drawing with its own pins, run through refchan's benches by its pin map) and the
# discriminator with its trim DAC and register (issue 14; its steps took 18 min on two cores of a
# loaded machine, 15 of them its decks: designs/disc/MILESTONE.md 'Cost'); make DESIGN=x test signs
# off x alone.
KIT_STEPS    ?= kit-test phys-test
DESIGN_STEPS ?= physical signoff-test faults yield-test datasheet-test sheetcheck unmet
TEST_DESIGNS ?= $(if $(filter command line,$(origin DESIGN)),$(DESIGN),designs/refchan tests/cases/designs/teamb_csa designs/disc)
# What `make` signs off, each with its datasheet: the reference designs (make DESIGN=x signs off x alone).
MAIN_DESIGNS ?= $(if $(filter command line,$(origin DESIGN)),$(DESIGN),designs/refchan designs/disc)
# make DRAFT=1: a datasheet from a tree with uncommitted changes, marked DRAFT (else the kit refuses).
DRAFT       ?=
# Debian packages the kit needs beyond ngspice and the PDK (tcllib: csv, statistics, option parsing;
# gnuplot-nox: datasheet plots). Installed by the first step when absent.
DEBS        := tcllib gnuplot-nox
TUVK        := tclsh kit/tuvk.tcl
# Where `make test` writes the datasheet it checks (the committed one is written by `make` only).
TEST_SHEET  := build/test-datasheet/$(notdir $(DESIGN))
# Build root of make's PVT run (its own verdicts.tsv, beside the main run's; the datasheet adds its worst cells).
PVT_BUILD   := build/pvt
# What the design has (shell tests): corners of set pvt (the column headed sets: a corners.tsv may carry
# an hbt column before it), a hand model, planted faults.
HAS_PVT     := awk -F'\t' '/^\#/ {next} !c {for (i = 1; i <= NF; i++) if ($$i == "sets") c = i; next} \
               $$c ~ /(^|,)pvt(,|$$)/ {f = 1} END {exit !f}' $(DESIGN)/corners.tsv
HAS_HAND    := grep -q '^hand_model' $(DESIGN)/design.tcl
HAS_FAULTS  := test -d tests/cases/faults/$(notdir $(DESIGN))

.PHONY: all main signoff-main test kit-test phys-test physical signoff-test yield-test datasheet-test sheetcheck unmet \
        mc-full release deps layout drc lvs pex faults hand clean

all: main

# Install missing Debian packages (with sudo unless root), so a fresh clone needs only make.
deps:
	@missing=$$(for p in $(DEBS); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  echo "make: installing missing Debian packages:" $$missing; \
	  sudo=$$([ "$$(id -u)" = 0 ] || echo sudo); \
	  $$sudo apt-get update -qq && \
	  $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

# Main job, for each design of MAIN_DESIGNS (signoff-main): draw and check the layout, extract it, run every bench at every corner of set main in
# every view the design declares (schematic and extracted) and at every corner of set pvt (every
# process corner at both supply and both temperature ends) in the schematic view, in its own build
# root, the hand analysis, the per-row yield in both views, then write designs/<name>/datasheet.md
# (from a clean tree only; DRAFT=1 writes one marked DRAFT) and print the list of figures not yet met.
main: deps
	@status=0; for d in $(MAIN_DESIGNS); do \
	  $(MAKE) --no-print-directory DESIGN=$$d signoff-main || { status=1; echo "check: $$d signoff-main FAIL"; }; \
	done; exit $$status

# The main job for one design (DESIGN).
signoff-main: deps
	@status=0; $(MAKE) --no-print-directory physical || status=1; \
	$(TUVK) run -design $(DESIGN) -set main -runs $(YIELD_RUNS) || status=1; \
	pvt=; if $(HAS_PVT); then pvt="-pvt $(PVT_BUILD)"; \
	  $(TUVK) run -design $(DESIGN) -set pvt -views schematic -producers 0 -build $(PVT_BUILD) || status=1; fi; \
	if $(HAS_HAND); then $(TUVK) hand -design $(DESIGN) -corners tt || status=1; fi; \
	$(TUVK) yield -design $(DESIGN) -runs $(YIELD_RUNS) || status=1; \
	$(TUVK) datasheet -design $(DESIGN) $$pvt $(if $(DRAFT),-draft) || status=1; \
	$(TUVK) unmet -design $(DESIGN) $$pvt || status=1; \
	exit $$status

# The CI check: every step runs even when an earlier one fails; each prints its own count or PASS line,
# and a failed step gets its FAIL line here.
test: deps
	@status=0; for step in $(KIT_STEPS); do \
	  $(MAKE) --no-print-directory $$step || { status=1; echo "check: $$step FAIL"; }; \
	done; \
	for d in $(TEST_DESIGNS); do for step in $(DESIGN_STEPS); do \
	  $(MAKE) --no-print-directory DESIGN=$$d $$step || { status=1; echo "check: $$d $$step FAIL"; }; \
	done; done; exit $$status

kit-test: deps
	tclsh tests/run.tcl

phys-test: deps
	tclsh tests/phys/run.tcl

# Layout, DRC (with the guard-ring rule), LVS (KLayout and netgen) and extraction of $(DESIGN); a design
# without layout/ (a foreign schematic-only channel) has none of them, and its datasheet says so.
physical: deps
	@if [ ! -d $(DESIGN)/layout ]; then echo "physical: $(DESIGN) has no layout/: schematic view only, not a sign-off"; exit 0; fi; \
	status=0; for step in layout drc lvs pex; do \
	  if $(TUVK) $$step -design $(DESIGN); then echo "check: $$step PASS"; else echo "check: $$step FAIL"; status=1; fi; \
	done; exit $$status

# Every bench at the corners of set test (typical and both extremes), schematic and extracted,
# the offset Monte Carlo with YIELD_RUNS runs, then the hand analysis beside ngspice.
signoff-test: deps
	@status=0; $(TUVK) run -design $(DESIGN) -set test -runs $(YIELD_RUNS) || status=1; \
	if ! $(HAS_HAND); then echo "hand: $(DESIGN)/design.tcl names no hand_model: no hand analysis"; \
	elif $(TUVK) hand -design $(DESIGN); then echo "check: hand PASS"; else echo "check: hand FAIL"; status=1; fi; \
	exit $$status

# The per-row yield of make test: the schematic view only (the extracted view's decks take three to
# five times as long; make and make mc-full run both, and sheetcheck holds the rows this one has).
yield-test: deps
	$(TUVK) yield -design $(DESIGN) -runs $(YIELD_RUNS) -views schematic

datasheet-test: deps
	$(TUVK) datasheet -design $(DESIGN) -out $(TEST_SHEET)

# The committed datasheet's figures against this run's (same seeds: every shared cell identical).
sheetcheck: deps
	@$(TUVK) sheetcheck -design $(DESIGN) && echo "check: sheetcheck PASS"

# The list of figures not yet met, with this run's worst values (fails when a listed row now passes).
unmet: deps
	@$(TUVK) unmet -design $(DESIGN) && echo "check: unmet PASS"

# The long Monte Carlo: offset and per-row yield with MC_RUNS runs in both views, in their own build
# root so the main job's verdicts stay as they are (the rows without Monte Carlo come from the main run's);
# the extracted view is drawn and extracted there first (deterministic: the main run's netlist).
mc-full: deps
	@status=0; if [ -d $(DESIGN)/layout ]; then for step in layout pex; do \
	  $(TUVK) $$step -design $(DESIGN) -build build/mc-full || status=1; done; fi; \
	$(TUVK) run -design $(DESIGN) -set mc -runs $(MC_RUNS) -build build/mc-full || status=1; \
	$(TUVK) yield -design $(DESIGN) -runs $(MC_RUNS) -build build/mc-full -main build || status=1; \
	exit $$status

# make release VERSION=x: tag <design>-x on a clean tree whose committed datasheet is signed off and
# agrees with the main run in build/ (run make first); refused while unmet.tsv holds a row.
release: deps
	@test -n "$(VERSION)" || { echo "make release: VERSION=<name> is required"; exit 2; }
	$(TUVK) release -design $(DESIGN) -version $(VERSION)

layout drc lvs pex hand: deps
	$(TUVK) $@ -design $(DESIGN)

# The planted faults of tests/cases/faults/<name>/ (a design with none has nothing to plant).
faults: deps
	@if ! $(HAS_FAULTS); then echo "faults: no planted faults for $(DESIGN) (tests/cases/faults/$(notdir $(DESIGN))/)"; exit 0; fi; \
	$(TUVK) faults -design $(DESIGN)

clean:
	rm -rf build
