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
	bin/oddtap sim gcarray $(JOBOPT) && bin/oddtap sim gcarray --source pex $(JOBOPT) && bin/oddtap datasheet gcarray $(JOBOPT) >/dev/null
	@for b in gcarray mdac delayline chargeamp tapslice filter; do bin/oddtap size $$b || exit 1; done
	@# the committed datasheets against what this full run measured (lib/datasheet/README.md)
	@rc=0; for b in gaincell gcarray; do bin/oddtap datasheet $$b --compare || rc=1; done; exit $$rc

test: tools cace-venv
	tclsh tests/run.tcl

# refresh the committed small views of the default design (after `make run`)
VIEWS := build/gaincell/xschem/gaincell.sch build/gaincell/xschem/gaincell.sym \
         build/gaincell/layout/gaincell.mag build/gaincell/views/gc8x8.lef build/gaincell/views/gc8x8.v
views:
	mkdir -p blocks/gaincell/views && cp $(VIEWS) blocks/gaincell/views/

# publish build/datasheets/ (pages, plots, layout pictures, README) to docs/datasheets/; needs
# the short-form tables of `make test` and the full-form run of `make run`, in that order
datasheets: tools cace-venv
	bin/oddtap datasheet --publish

clean:
	rm -rf build
