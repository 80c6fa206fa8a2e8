# ==================================================================================================
# Makefile: build, test and sign-off of the macro
# ==================================================================================================
# The sign-off command `signoff` is a tool of the machine; only SIGNOFF PASS is signed off.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generate check-generated layout test sim signoff regressions crossings plots datasheet clean

include flow/flow.mk

all: test

# --------------------------------------------------------------------------------------------------
# Generated files
# --------------------------------------------------------------------------------------------------
# Netlists and stimulus, each from its committed generator
generate:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_stimulus.py

check-generated:
	$(PYTHON) tools/gen_array.py --check
	$(PYTHON) tools/gen_top.py --check
	$(PYTHON) tools/gen_stimulus.py --check
	$(PYTHON) tools/model_check.py --check

# --------------------------------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------------------------------
# The drawn bit cell, its 3 x 3 tile (with the tile's schematic), the 16 x 16 array, the sense slice and
# the core of array and slices: GDS under build/layout/, never committed, from their committed scripts.
# The slice reads its tracks from the cell's GDS and the core both GDS, so the order matters.
LAYOUT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p build/layout/tmp_slice build/layout/tmp_cell build/layout/tmp_tile build/layout/tmp_array build/layout/tmp_core
	TMPDIR=build/layout/tmp_cell $(LAYOUT_KLAYOUT) -r layout/bitcell.py
	TMPDIR=build/layout/tmp_tile $(LAYOUT_KLAYOUT) -rd rows=3 -rd cols=3 -rd name=bitcell_tile -r layout/array.py
	TMPDIR=build/layout/tmp_array $(LAYOUT_KLAYOUT) -r layout/array.py
	TMPDIR=build/layout/tmp_slice $(LAYOUT_KLAYOUT) -r layout/sense_slice.py
	TMPDIR=build/layout/tmp_core $(LAYOUT_KLAYOUT) -r layout/core.py
	$(PYTHON) tools/gen_array.py --tile build/layout/bitcell_tile.sp

# Per-cell loads of the drawn cell from the centre of its extracted 3 x 3 tile: loads-fresh writes
# build/layout/bitcell_loads.txt, loads also renews the committed cells/bitcell_loads.txt.
.PHONY: loads loads-fresh
loads-fresh: layout
	signoff extract signoff/array.toml bitcell_tile
	$(PYTHON) tools/bitcell_loads.py build/extracted/bitcell_tile.spice build/layout/bitcell_loads.txt

loads: loads-fresh
	cp build/layout/bitcell_loads.txt cells/bitcell_loads.txt

# --------------------------------------------------------------------------------------------------
# Model parameters
# --------------------------------------------------------------------------------------------------
# model_check at the five corners, each corner's parameters into build/model/parameters/ (after `make
# layout`); model-parameters-renew also renews the committed model/parameters/.
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_hot,sf_cold
MODEL_RUN     := build/model/check
.PHONY: model-parameters model-parameters-renew
model-parameters:
	rm -rf $(MODEL_RUN) build/model/parameters && mkdir -p build/model/parameters
	signoff sim signoff/sram.toml model_check --corner $(MODEL_CORNERS) --samples 0 --out $(MODEL_RUN)
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  cp $(MODEL_RUN)/spec/model_check/$$corner/parameters.txt build/model/parameters/$$corner.txt || exit 1; \
	done

model-parameters-renew: model-parameters
	cp build/model/parameters/*.txt model/parameters/

# --------------------------------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------------------------------
# The project's own tests: generated files up to date, and the bench measurements' unit tests
test: check-generated
	$(PYTHON) tests/run.py

# The main job: the whole macro writes and reads its full array, checkerboard and inverse, at typical.
sim: check-generated layout
	signoff sim signoff/sram.toml full_array --corner tt

# The whole sign-off, every configuration (minutes: run it in the background).
signoff: check-generated layout seq-netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# --------------------------------------------------------------------------------------------------
# Regressions and crossings
# --------------------------------------------------------------------------------------------------
# The two runs that once stopped with "Timestep too small" at the bench's CLK buffer, generated again
# with their corner and seed: crit_path at tt with samples 1 to 3 (seeds 1 to 3), and access at tt
# with the planted MPSA fault.
REGRESS := build/regress
regressions: check-generated layout
	signoff sim signoff/sram.toml crit_path --corner tt --samples 3 --out $(REGRESS)/crit_path_seeds
	rm -rf $(REGRESS)/fault_copy && mkdir -p $(REGRESS)/fault_copy
	git ls-files -z | xargs -0 cp --parents -t $(REGRESS)/fault_copy
	cd $(REGRESS)/fault_copy && patch -p1 < tests/faults/mpsa_transfer_on_pred.patch && $(MAKE) layout && \
	  signoff sim signoff/sram.toml access --corner tt --samples 0 --out ../access_fault

# Each block's shortest bench and the macro's access and crit_path, once at each crossing of the
# specification's ranges, outside CI (about 45 minutes on three cores); writes doc/crossings.md, failures too.
crossings: check-generated layout
	$(PYTHON) tools/crossings.py

# -----------------------------------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------------------------------
# Both from a finished `signoff run` of each configuration, named by RUN
# Matplotlib in a virtual environment of its own, so that a Python without it still plots
PLOT_VENV := build/venv-plots
$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet matplotlib

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python tools/plots.py build/signoff/sram build/signoff/bitcell

datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)" build/signoff/sram build/signoff/slice build/signoff/bitcell \
	  build/signoff/array build/signoff/core

# Everything built
clean:
	rm -rf build
