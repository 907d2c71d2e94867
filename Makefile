# oddtap-sizer: `make run` sizes, simulates, lays out and signs off the default design and prints
# its datasheet; `make test` is the CI check.  Each installs what it needs (CACE in build/venv).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
TOOLS := tclsh ngspice xschem magic netgen klayout iverilog python3

include mk/cace.mk

.PHONY: run test tools clean views
tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "make: missing tool: $$t is not on PATH" >&2; exit 2; }; done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: PDK not found: $(PDK_ROOT)/sky130A (set PDK_ROOT)" >&2; exit 2; }

run: tools cace-venv
	bin/oddtap run gaincell
	bin/oddtap run chargeamp
	@for b in gcarray mdac delayline tapslice filter; do bin/oddtap size $$b || exit 1; done

test: tools cace-venv
	tclsh tests/run.tcl

# refresh the committed small views of the default design (after `make run`)
VIEWS := build/gaincell/xschem/gaincell.sch build/gaincell/xschem/gaincell.sym \
         build/gaincell/layout/gaincell.mag build/gaincell/views/gc8x8.lef build/gaincell/views/gc8x8.v
CA_VIEWS := build/chargeamp/xschem/chargeamp.sch build/chargeamp/xschem/chargeamp.sym \
         build/chargeamp/layout/lef/chargeamp.lef build/chargeamp/views/chargeamp.v
views:
	mkdir -p blocks/gaincell/views && cp $(VIEWS) blocks/gaincell/views/
	mkdir -p blocks/chargeamp/views && cp $(CA_VIEWS) blocks/chargeamp/views/

clean:
	rm -rf build
