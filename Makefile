PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_1p20V_27C

.PHONY: setup typical test pytest signoff plots layout

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

# drawn cells, written to build/layout
layout:
	$(PYTHON_EXE) layout/core.py build/layout

# the channel at typical, with its results table
typical: setup layout
	signoff sim signoff/frontend.toml channel --corner $(TYPICAL)
	signoff sim signoff/frontend.toml power --corner $(TYPICAL)
	@cat build/signoff/frontend.sim.channel/spec/table.md
	@tail -n +3 build/signoff/frontend.sim.power/spec/table.md

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet plots from the last whole run (build/signoff/frontend); not part of CI
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	PYTHONPATH=python $(PYTHON) -m frontend.plots build/signoff/frontend doc/plots
