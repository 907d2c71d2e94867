# oddtap-sizer: `make run` sizes, simulates, lays out and signs off the default design and prints
# its datasheet; `make test` is the CI check.  Each installs what it needs (CACE in build/venv).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
TOOLS := tclsh ngspice xschem magic netgen klayout iverilog python3

include mk/cace.mk

.PHONY: run test tools clean views datasheets
# JOBS=N: at most N ngspice runs at once (default: one per core)
JOBOPT := $(if $(JOBS),--jobs $(JOBS))
tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "make: missing tool: $$t is not on PATH" >&2; exit 2; }; done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: PDK not found: $(PDK_ROOT)/sky130A (set PDK_ROOT)" >&2; exit 2; }

# make run: the whole default design from the sizing equations to sign-off, in the order the blocks
# need each other; every step is `bin/oddtap VERB BLOCK` (progress on stderr, a line per step with
# its number), its wall time goes to build/run_times.tsv.  A failing step does not stop the run:
# the datasheets, their comparison and the summary are still written, and the run exits 1.  It
# ends with `bin/oddtap summary` (lib/summary): every table row, DRC/LVS, the filter top's area,
# where the datasheets are.
run: tools cace-venv
	@mkdir -p build; : > build/run_times.tsv; rc=0; n=0; t0=$$(date +%s); \
	step() { n=$$((n+1)); local s=$$(date +%s); echo "[$$(date +%H:%M:%S)] make run: step $$n: bin/oddtap $$*" >&2; \
	  bin/oddtap "$$@" $(JOBOPT) || { rc=1; echo "[$$(date +%H:%M:%S)] make run: step $$n FAILED: bin/oddtap $$*" >&2; }; \
	  printf '%s\t%s\n' "$$*" $$(( $$(date +%s) - s )) >> build/run_times.tsv; }; \
	step run gaincell; \
	step run gcarray; \
	for b in mdac delayline chargeamp clkgen; do step run $$b; done; \
	step run tapslice; \
	step run filter; \
	step size gcarray; \
	for b in gaincell gcarray mdac delayline chargeamp clkgen filter tapslice; do step datasheet $$b --compare; done; \
	printf 'total\t%s\n' $$(( $$(date +%s) - t0 )) >> build/run_times.tsv; \
	bin/oddtap summary || rc=1; exit $$rc

test: tools cace-venv
	tclsh tests/run.tcl

# refresh the committed small views of the default design (after `make run`)
VIEWS := build/gaincell/xschem/gaincell.sch build/gaincell/xschem/gaincell.sym \
         build/gaincell/layout/gaincell.mag build/gaincell/views/gc8x8.lef build/gaincell/views/gc8x8.v
DLVIEWS := build/delayline/xschem/dlstage.sch build/delayline/xschem/delayline.sch build/delayline/xschem/delayline.sym \
         build/delayline/layout/dlstage.mag build/delayline/views/delayline.lef build/delayline/views/delayline.v
CA_VIEWS := build/chargeamp/xschem/chargeamp.sch build/chargeamp/xschem/chargeamp.sym \
         build/chargeamp/layout/lef/chargeamp.lef build/chargeamp/views/chargeamp.v
# the filter top's behavioural model (oddtap views filter); its LEF once the top is drawn
FT_VIEWS := build/filter/views/filter_top.v $(wildcard build/filter/views/filter_top.lef)
views:
	mkdir -p blocks/gaincell/views && cp $(VIEWS) blocks/gaincell/views/
	mkdir -p blocks/delayline/views && cp $(DLVIEWS) blocks/delayline/views/
	mkdir -p blocks/chargeamp/views && cp $(CA_VIEWS) blocks/chargeamp/views/
	mkdir -p blocks/filter/views && cp $(FT_VIEWS) blocks/filter/views/

# publish build/datasheets/ (pages, plots, layout pictures, README) to docs/datasheets/; needs
# the short-form tables of `make test` and the full-form run of `make run`, in that order
datasheets: tools cace-venv
	bin/oddtap datasheet --publish

clean:
	rm -rf build
