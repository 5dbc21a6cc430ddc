PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_1p20V_27C

.PHONY: setup typical test pytest signoff plots layout layout-gds layout-picture sweeps sweep-model sweep-codes sweep-linearity sweep-noise

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet --no-cache-dir klayout
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check klayout

# drawn cells, written to build/layout, and the merged extractions of the mirror and the trim
MERGED := mirror trim conveyor replica

layout: layout-gds
	signoff extract layout/magic.toml $(MERGED)
	mkdir -p build/merged
	@for cell in $(MERGED); do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# the drawn cells' GDS alone, which a planted layout fault rebuilds
# The kit's PCell library writes its preprocessed modules to the temporary folder and removes them, so two
# layout builds at once (two faults) break each other unless each has a temporary folder of its own.
layout-gds:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/core.py build/layout

# picture of the drawn mirror for the layout description
layout-picture: layout
	$(PYTHON_EXE) layout/core.py --picture build/layout/mirror.gds doc/plots/mirror_array.png

# the channel at typical, with its results table
typical: setup layout
	signoff sim signoff/frontend.toml channel --corner $(TYPICAL)
	signoff sim signoff/frontend.toml power --corner $(TYPICAL)
	@cat build/signoff/frontend.sim.channel/spec/table.md
	@tail -n +3 build/signoff/frontend.sim.power/spec/table.md

# the drawn GDS first, so the array measurement's test reads the real mirror
test: setup layout-gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet plots from the last whole run (build/signoff/frontend); not part of CI
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	PYTHONPATH=python $(PYTHON) -m frontend.plots build/signoff/frontend doc/plots

# sweeps too long for CI, on the model, from a model bench run at typical; results go to doc/sweeps
MODEL_RUN := build/sweeps/model/spec/model/$(TYPICAL)

sweeps: sweep-codes sweep-linearity sweep-noise

sweep-model: setup layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	signoff sim signoff/frontend.toml model --corner $(TYPICAL) --out build/sweeps/model

sweep-codes sweep-linearity sweep-noise: sweep-model
	PYTHONPATH=python $(PYTHON) -m frontend.sweeps $(@:sweep-%=%) $(MODEL_RUN) doc/sweeps
