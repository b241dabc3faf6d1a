# Bukvos build, decision and test targets
PYTHON ?= python3
SIGNOFF ?= signoff
SIGNOFF_EXTRACT ?= signoff extract
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
CHECKED := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all setup decision power-decision test unit signoff pending plots clean layout layout-plot crossings margin

# The model bench runs at three corners at once and finds the model already built.
all: cosim routed layout margin model

include mk/logic.mk
include mk/model.mk

# drawn sampler core from the kit's Magic generators; Magic exits 0 after a script error, so the GDS is checked
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/sampler.gds
layout: $(LAYOUT)

$(LAYOUT): layout/sampler.tcl
	mkdir -p $(dir $@)
	rm -f $@
	LAYOUT_OUT=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl < /dev/null > $(dir $@)magic.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)magic.log; echo "no $@ from layout/sampler.tcl" >&2; exit 1; }

# The bootstrap rows run on the drawn core's extraction (signoff's own, capacitance only) with 20 fF more
# from each net that rises at the start to pgate, which holds the top-gate device off.
MARGIN := build/margin/sampler_margin.sp
margin: $(MARGIN)

$(MARGIN): $(LAYOUT) spice/sampler.sp scripts/margin_copy.py
	$(SIGNOFF_EXTRACT) signoff/sampler.toml sampler
	$(PYTHON) scripts/margin_copy.py build/extracted/sampler.spice $@ --cell sampler --name sampler_margin \
	  --couple pgate:gate,top --cap 20f

# layout picture for the docs, through KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: $(LAYOUT)
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT) doc/sampler_layout.png

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# one whole decision at the typical corner, RTL sequencer under d_cosim, start one clock after an upward crossing
# The arbiter bench reads the drawn sampler and the compiled sequencer, so the decision builds all of them.
AMPLITUDE ?= 0.87
decision: build/.setup all
	$(SIGNOFF) sim signoff/bukvos.toml arbiter --corner tt --at amplitude=$(AMPLITUDE) --at start_offset=30.52e-6

# one decision with the routed sequencer on the kit's cells, outside CI; ngspice stops within it
power-decision: build/.setup all
	$(SIGNOFF) sim crossings/power_decision.toml power_decision --corner tt -j 1 --out build/power_decision

unit: build/.setup model
	$(PYTHON) -m pytest -q tests

# The unit and RTL tests run beside the sign-off, whose log is printed when it ends.
test: build/.setup all
	$(MAKE) --no-print-directory -j 3 --output-sync=target unit rtl-test signoff
	@$(MAKE) --no-print-directory pending

# The drawn blocks' configurations run on one core each beside the whole IP's, which spreads over the
# rest, and print their logs after it.
MAIN_CONFIG := signoff/bukvos.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CHECKED))
signoff: build/.setup all
	$(SIGNOFF) lock
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  $(SIGNOFF) run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# datasheet plots from the last signoff run at tt
RUNS := build/signoff/bukvos/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements-plots.txt
	$(PYTHON) scripts/plot_results.py --transfer $(RUNS)/transfer/tt --arbiter $(RUNS)/arbiter/tt_amplitude_0.87 \
	  --thresholds $(RUNS)/thresholds --out doc

# each block's shortest bench once at the crossed corners, outside CI; two runs at a time
CROSSING_CONFIG := crossings/bukvos_crossings.toml
CROSSING_CASES := ss_cold_low ff_hot_low ss_hot_low ff_cold_high sf_cold_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := droop bootstrap port_switch ota bias comparator ladder logic_power
CROSSING_RUNS := build/crossings
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSING_CASES),$(CROSSING_RUNS)/$(bench)/$(case).log))

crossings: build/.setup all
	rm -rf $(CROSSING_RUNS)
	$(MAKE) --no-print-directory -j 2 $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings.py $(CROSSING_RUNS) --config $(CROSSING_CONFIG) \
	  --benches $(CROSSING_BENCHES) --cases $(CROSSING_CASES) \
	  --commit "$$(git describe --always --dirty)" --date "$$(date +%Y-%m-%d)" \
	  --notes crossings/notes.md --out doc/crossings.md

# A run that fails still leaves its log, with the exit status and CPU time appended, so the
# table records it. The log appears only once the run is over.
$(CROSSING_RUNS)/%.log:
	@mkdir -p $(@D)
	@echo "signoff sim $(CROSSING_CONFIG) $(*D) --corner $(*F)"
	@bash -c 'TIMEFORMAT="run: cpu %3U s user, %3S s system"; \
	  time $(SIGNOFF) sim $(CROSSING_CONFIG) $(*D) --corner $(*F) -j 1 --out $(basename $@) > $@.part 2>&1; \
	  echo "run: exit $$?" >> $@.part' 2> $@.cpu
	@cat $@.cpu >> $@.part && rm $@.cpu && mv $@.part $@
