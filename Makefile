# zebra-wake sram256: build, test and sign-off entry points.
# The sign-off command `signoff` is a tool of the machine; only SIGNOFF PASS is signed off.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generate check-generated test sim signoff crossings clean

all: test

# Generated netlists and stimulus, each from its committed generator.
generate:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_stimulus.py

check-generated:
	$(PYTHON) tools/gen_array.py --check
	$(PYTHON) tools/gen_top.py --check
	$(PYTHON) tools/gen_stimulus.py --check

# The project's own tests: generated files up to date, and the bench measurements' unit tests.
test: check-generated
	$(PYTHON) tests/run.py

# The main job: the whole macro writes and reads its full array (checkerboard and inverse) at typical.
sim: check-generated
	signoff sim signoff/sram.toml full_array --corner tt

# The whole sign-off, every configuration (minutes: run it in the background).
signoff: check-generated
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
