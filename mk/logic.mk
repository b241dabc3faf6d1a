# Sequencer RTL tests, cosimulation build, the stock OpenROAD flow and the routed SPICE view

LOGIC_BUILD ?= build
LOGIC_RTL := rtl/sequencer.sv
LOGIC_TESTS := reset_test sequencer_tb
LOGIC_CELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
VERILATOR ?= verilator
LOGIC_BENCH_DIR ?= $(LOGIC_BUILD)/logic
LOGIC_BENCH_SOURCES = $(filter-out %/model_run.sv,$(MODEL_SOURCES)) tests/logic/logic_tb.sv

.PHONY: rtl-test cosim flow routed logic-bench logic-clean

$(LOGIC_BUILD)/rtl:
	mkdir -p $@

$(LOGIC_BUILD)/rtl/%.vvp: tests/rtl/%.sv $(LOGIC_RTL) | $(LOGIC_BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC_RTL) $<

# every bench prints PASS or FAIL lines; a bench that stops early counts as a failure
rtl-test: $(LOGIC_TESTS:%=$(LOGIC_BUILD)/rtl/%.vvp)
	@passed=0; failed=0; \
	for bench in $(LOGIC_TESTS); do \
	  $(VVP) -n $(LOGIC_BUILD)/rtl/$$bench.vvp > $(LOGIC_BUILD)/rtl/$$bench.log 2>&1; \
	  grep -E '^(PASS|FAIL)' $(LOGIC_BUILD)/rtl/$$bench.log; \
	  if ! grep -q "^$$bench: .* passed, .* failed" $(LOGIC_BUILD)/rtl/$$bench.log; then \
	    echo "FAIL $$bench did not finish"; failed=$$((failed + 1)); fi; \
	  passed=$$((passed + $$(grep -c '^PASS' $(LOGIC_BUILD)/rtl/$$bench.log))); \
	  failed=$$((failed + $$(grep -c '^FAIL' $(LOGIC_BUILD)/rtl/$$bench.log))); \
	done; \
	echo "failures = $$failed"; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

# Verilator bench around the model, the model's files under the bench's own top
# ZERODLY: the bench's and the model's delays are computed at run time.
logic-bench: $(LOGIC_BENCH_DIR)/logic_tb

$(LOGIC_BENCH_DIR)/logic_tb: $(LOGIC_BENCH_SOURCES)
	mkdir -p $(LOGIC_BENCH_DIR)
	$(VERILATOR) --binary --timing -Wno-ZERODLY --build-jobs 1 --Mdir $(LOGIC_BENCH_DIR)/obj \
	  --top-module logic_tb -o ../logic_tb $(LOGIC_BENCH_SOURCES) > $(LOGIC_BENCH_DIR)/verilator.log 2>&1 \
	  || { tail -30 $(LOGIC_BENCH_DIR)/verilator.log; exit 1; }

# compiled RTL for d_cosim in benches/sequencer_rtl.sp
cosim: $(LOGIC_BUILD)/sequencer.vvp

$(LOGIC_BUILD)/sequencer.vvp: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# The flow writes under build/flow whatever LOGIC_BUILD says, and starts afresh on every run.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
FLOW_PRODUCTS := $(addprefix $(FLOW_RESULTS)/,6_final.v 6_final_pg.v 6_final.spef 6_final.sdc)
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(LOGIC_RTL) $(wildcard flow/*) scripts/flow.sh
	scripts/flow.sh

$(FLOW_PRODUCTS): $(FLOW_RESULTS)/6_final.odb
	@test -s $@ || { echo "the flow wrote no $@" >&2; exit 1; }

# the routed netlist on the kit's cell SPICE, for benches/power.sp
routed: $(LOGIC_BUILD)/sequencer_cells.sp

$(LOGIC_BUILD)/sequencer_cells.sp: $(FLOW_RESULTS)/6_final_pg.v $(LOGIC_RTL) scripts/routed_spice.tcl
	mkdir -p $(LOGIC_BUILD)/routed_spice
	NETLIST=$< RTL=$(LOGIC_RTL) CELLS=$(LOGIC_CELL_SPICE) OUTPUT=$(LOGIC_BUILD)/routed_spice/sequencer_cells.sp \
	  $(YOSYS) -q -l $(LOGIC_BUILD)/routed_spice/yosys.log -c scripts/routed_spice.tcl
	mv $(LOGIC_BUILD)/routed_spice/sequencer_cells.sp $@

logic-clean:
	rm -rf $(LOGIC_BUILD)/rtl $(LOGIC_BENCH_DIR) $(LOGIC_BUILD)/sequencer.vvp $(LOGIC_BUILD)/sequencer_cells.sp \
	  $(LOGIC_BUILD)/routed_spice build/flow
