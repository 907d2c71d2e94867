# CACE (Characterization and Circuit Evaluation) and matplotlib in a venv under build/ (oddtap-sizer).
# Included by the top Makefile; also usable alone: make -f mk/cace.mk build/venv/.cace-ok
# The stamp is only rewritten when the pinned version changes, so a second run is instant.
CACE_VERSION ?= 2.13.0
# matplotlib draws the datasheets' plots (lib/datasheet/plot.py) and the gain cell's sweep plot
MATPLOTLIB_VERSION ?= 3.11.2
CACE_PYTHON  ?= python3
CACE_VENV    ?= build/venv

.PHONY: cace-venv cace-clean
cace-venv: $(CACE_VENV)/.cace-ok

$(CACE_VENV)/.cace-ok: mk/cace.mk
	@set -e; \
	if [ -f $@ ] && [ "$$(cat $@)" = "cace==$(CACE_VERSION) matplotlib==$(MATPLOTLIB_VERSION)" ] && [ -x $(CACE_VENV)/bin/cace ]; then touch $@; exit 0; fi; \
	rm -f $@; \
	if [ ! -x $(CACE_VENV)/bin/python ]; then \
	  echo "cace.mk: creating venv $(CACE_VENV) with $$($(CACE_PYTHON) --version)"; \
	  $(CACE_PYTHON) -m venv $(CACE_VENV) || { echo "cace.mk: ERROR: python venv creation failed" >&2; exit 1; }; \
	fi; \
	echo "cace.mk: installing cace==$(CACE_VERSION) into $(CACE_VENV)"; \
	$(CACE_VENV)/bin/python -m pip install --disable-pip-version-check -q "cace==$(CACE_VERSION)" \
	  || { echo "cace.mk: ERROR: pip install cace==$(CACE_VERSION) failed" >&2; exit 1; }; \
	$(CACE_VENV)/bin/python -c "import cace" \
	  || { echo "cace.mk: ERROR: cace installed but does not import" >&2; exit 1; }; \
	[ -x $(CACE_VENV)/bin/cace ] || { echo "cace.mk: ERROR: no cace entry point in $(CACE_VENV)/bin" >&2; exit 1; }; \
	echo "cace.mk: installing matplotlib==$(MATPLOTLIB_VERSION) into $(CACE_VENV) (datasheet plots)"; \
	$(CACE_VENV)/bin/python -m pip install --disable-pip-version-check -q "matplotlib==$(MATPLOTLIB_VERSION)" \
	  || { echo "cace.mk: ERROR: pip install matplotlib==$(MATPLOTLIB_VERSION) failed" >&2; exit 1; }; \
	$(CACE_VENV)/bin/python -c "import matplotlib; matplotlib.use('Agg'); import matplotlib.pyplot" \
	  || { echo "cace.mk: ERROR: matplotlib installed but does not import" >&2; exit 1; }; \
	echo "cace==$(CACE_VERSION) matplotlib==$(MATPLOTLIB_VERSION)" > $@; \
	echo "cace.mk: cace $(CACE_VERSION) ready ($(CACE_VENV)/bin/cace)"

cace-clean:
	rm -rf $(CACE_VENV)
