# Bukvos build, decision and test targets
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
CHECKED := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all setup decision test unit signoff pending plots clean

all: cosim synth

include mk/logic.mk

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# one whole decision at the typical corner, RTL sequencer under d_cosim, start one clock after an upward crossing
AMPLITUDE ?= 0.87
decision: build/.setup cosim
	$(SIGNOFF) sim signoff/bukvos.toml arbiter --corner tt --at amplitude=$(AMPLITUDE) --at start_offset=30.52e-6

unit: build/.setup
	$(PYTHON) -m pytest -q tests

test: build/.setup all unit rtl-test signoff pending

signoff: build/.setup all
	$(SIGNOFF) lock
	set -e; for config in $(CHECKED); do $(SIGNOFF) run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# datasheet plots from the last signoff run at tt (schematic)
RUNS := build/signoff/bukvos/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements-plots.txt
	$(PYTHON) scripts/plot_results.py --transfer $(RUNS)/transfer/tt --arbiter $(RUNS)/arbiter/tt_amplitude_0.87 --out doc
