# tuvk: `make` runs the main job, `make test` is the CI check. Run from the repository root.
# DESIGN picks the design folder: make DESIGN=designs/<name> <target>.
DESIGN      ?= designs/refchan
# Design whose benches `make test` runs at the corners of set `test`. The placeholder stage stands in
# until designs/refchan has its benches and design.tcl; then set it to $(DESIGN).
TEST_DESIGN ?= tests/cases/designs/nmosamp
# Monte Carlo runs of `make mc-full` (split over nproc decks, seeds base+k).
MC_RUNS     ?= 1000
# Steps of `make test`, run in this order, all of them even when one fails; append layout, faults, ...
TEST_STEPS  ?= kit-test phys-test bench-test
# Debian packages the kit needs beyond ngspice and the PDK (tcllib: csv, statistics, option parsing;
# gnuplot-nox: datasheet plots). Installed by the first step when absent.
DEBS        := tcllib gnuplot-nox
TUVK        := tclsh kit/tuvk.tcl

.PHONY: all main test kit-test phys-test bench-test mc-full deps layout drc lvs pex faults clean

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

# Main job: every bench at every corner of set main, then the datasheet once that command exists.
main: deps
	@status=0; $(TUVK) run -design $(DESIGN) -set main || status=$$?; \
	if $(TUVK) commands | grep -qx datasheet; then $(TUVK) datasheet -design $(DESIGN) || status=1; fi; \
	exit $$status

test: deps
	@status=0; for step in $(TEST_STEPS); do $(MAKE) --no-print-directory $$step || status=1; done; exit $$status

kit-test: deps
	tclsh tests/run.tcl

phys-test: deps
	tclsh tests/phys/run.tcl

bench-test: deps
	$(TUVK) run -design $(TEST_DESIGN) -set test

mc-full: deps
	$(TUVK) run -design $(DESIGN) -set mc -runs $(MC_RUNS)

layout drc lvs pex faults: deps
	$(TUVK) $@ -design $(DESIGN)

clean:
	rm -rf build
