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

run: tools cace-venv
	bin/oddtap run gaincell $(JOBOPT)
	@# the array's read-back (full form: three patterns) on both netlists, then its datasheet; a
	@# failing figure fails the run after the datasheet and the comparison below are written
	@rc=0; bin/oddtap sim gcarray $(JOBOPT) || rc=1; bin/oddtap sim gcarray --source pex $(JOBOPT) || rc=1; \
	bin/oddtap datasheet gcarray $(JOBOPT) >/dev/null || rc=1; \
	for b in mdac delayline chargeamp clkgen; do bin/oddtap run $$b $(JOBOPT) || rc=1; done; \
	bin/oddtap run filter $(JOBOPT) || rc=1; \
	bin/oddtap size gcarray || rc=1; bin/oddtap run tapslice $(JOBOPT) || rc=1; \
	for b in gaincell gcarray mdac delayline chargeamp clkgen filter tapslice; do bin/oddtap datasheet $$b --compare || rc=1; done; exit $$rc

test: tools cace-venv
	tclsh tests/run.tcl

# refresh the committed small views of the default design (after `make run`)
VIEWS := build/gaincell/xschem/gaincell.sch build/gaincell/xschem/gaincell.sym \
         build/gaincell/layout/gaincell.mag build/gaincell/views/gc8x8.lef build/gaincell/views/gc8x8.v
DLVIEWS := build/delayline/xschem/dlstage.sch build/delayline/xschem/delayline.sch build/delayline/xschem/delayline.sym \
         build/delayline/layout/dlstage.mag build/delayline/views/delayline.lef build/delayline/views/delayline.v
CA_VIEWS := build/chargeamp/xschem/chargeamp.sch build/chargeamp/xschem/chargeamp.sym \
         build/chargeamp/layout/lef/chargeamp.lef build/chargeamp/views/chargeamp.v
views:
	mkdir -p blocks/gaincell/views && cp $(VIEWS) blocks/gaincell/views/
	mkdir -p blocks/delayline/views && cp $(DLVIEWS) blocks/delayline/views/
	mkdir -p blocks/chargeamp/views && cp $(CA_VIEWS) blocks/chargeamp/views/

# publish build/datasheets/ (pages, plots, layout pictures, README) to docs/datasheets/; needs
# the short-form tables of `make test` and the full-form run of `make run`, in that order
datasheets: tools cace-venv
	bin/oddtap datasheet --publish

clean:
	rm -rf build
