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
# The drawn sense slice: GDS under build/layout/, never committed, from its committed script
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_slice.py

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
plots:
	$(PYTHON) tools/plots.py build/signoff/sram

datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)" build/signoff/sram build/signoff/slice

# Everything built
clean:
	rm -rf build
