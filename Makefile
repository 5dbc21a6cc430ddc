PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_1p20V_27C

.PHONY: setup typical test pytest signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# the channel at typical, with its results table
typical: setup
	signoff sim signoff/frontend.toml channel --corner $(TYPICAL)
	signoff sim signoff/frontend.toml power --corner $(TYPICAL)
	@cat build/signoff/frontend/spec/table.md

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
