# Real-number model under Verilator, and the records made on it

MODEL_BUILD ?= build/model
MODEL_SOURCES := model/model_params.sv model/harvester.sv model/rectifier.sv model/port_switch.sv \
  model/sampler.sv model/buffer.sv model/ladder.sv model/comparator.sv model/logic_power.sv \
  model/energy_meter.sv $(LOGIC_RTL) model/model_top.sv model/model_run.sv
MODEL_BINARY := $(MODEL_BUILD)/Vmodel_run
VERILATOR ?= verilator
# ZERODLY: the delays that step the harvester and its detector are computed at run time.
# PINCONNECTEMPTY: the run leaves the outputs that it does not read unconnected.
# SYNCASYNCNET: a synthesis warning, about the run's own sampling of vs.
MODEL_LINT := -Wall -Wno-ZERODLY -Wno-PINCONNECTEMPTY -Wno-SYNCASYNCNET

.PHONY: model energy model-linearity model-phases

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing $(MODEL_LINT) --Mdir $(MODEL_BUILD)/obj --top-module model_run \
	  -o ../Vmodel_run $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { tail -30 $(MODEL_BUILD)/verilator.log; exit 1; }

# Parameters for the records, from the model bench at one corner
RECORD_CORNER ?= tt
RECORD_PARAMS := $(MODEL_BUILD)/params_$(RECORD_CORNER).txt
RECORD_BENCH := $(MODEL_BUILD)/bench_$(RECORD_CORNER)
MODEL_RECORDS := $(PYTHON) scripts/model_records.py

$(RECORD_PARAMS): $(MODEL_BINARY) build/layout/sampler.gds scripts/model_bench.py $(wildcard spice/*.sp) | build/.setup
	rm -rf $(RECORD_BENCH)
	$(SIGNOFF) sim signoff/bukvos.toml model --corner $(RECORD_CORNER) -j 1 --out $(RECORD_BENCH)
	cp $(RECORD_BENCH)/spec/model/$(RECORD_CORNER)/model_params.txt $@

energy: $(RECORD_PARAMS)
	$(MODEL_RECORDS) energy --params $(RECORD_PARAMS) --out build/energy/energy.csv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements-plots.txt
	$(PYTHON) scripts/plot_energy.py build/energy/energy.csv doc/energy.png \
	  --title "model at $(RECORD_CORNER), parameters from the model bench"

model-linearity: $(RECORD_PARAMS)
	$(MODEL_RECORDS) linearity --params $(RECORD_PARAMS)

model-phases: $(RECORD_PARAMS)
	$(MODEL_RECORDS) phases --params $(RECORD_PARAMS) --decisions 500 --seed 1
