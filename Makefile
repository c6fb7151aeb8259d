CONFIG := signoff/hardfaultsense.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
SIGNOFF := signoff
PYTHON := python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS := 4

# every drawn block has its matched groups beside its script, and a configuration of kind analog
DRAWN := $(patsubst layout/%_groups.toml,%,$(wildcard layout/*_groups.toml))
DRAWN_GDS := $(DRAWN:%=build/gds/%.gds)
ANALOG := $(DRAWN:%=signoff/%.toml)

# one window period after the gate opens at 8.85 us, in eighths
PHASES := 8.85u,9.0875u,9.325u,9.5625u,9.8u,10.0375u,10.275u,10.5125u

.PHONY: all rtl osdi gds reduced layout layout-png sim-typ test unit corners mc mc-split onset-rate onset-trim ring-op datasheet \
	latency-phase supply-slew crossings model-crossings headroom sense-offset clean logic flow model

all: rtl osdi gds

rtl: build/rtl/hfs_counter.vvp

build/rtl/hfs_counter.vvp: rtl/hfs_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

osdi: build/osdi/step_limit.osdi

build/osdi/step_limit.osdi: benches/step_limit.va
	mkdir -p build/osdi
	openvaf $< -o $@

# the drawn blocks' GDS and the project's own rules on them
gds:
	for cell in $(DRAWN); do $(KLAYOUT) -r layout/$$cell.py || exit 1; done
	$(PYTHON) layout/rules.py $(DRAWN_GDS)

# the extraction of the blocks that the whole monitor simulates reduced (signoff/hardfaultsense.toml)
REDUCED := hfs_bias hfs_squarer hfs_ctrl
reduced: gds
	mkdir -p build/reduced
	for cell in $(REDUCED); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell && \
		$(PYTHON) layout/reduce_extraction.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

# DRC, LVS and the extracted benches of every drawn block
layout: gds
	@status=0; for config in $(ANALOG); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

layout-png: gds
	for cell in $(DRAWN); do \
		$(KLAYOUT) -rd gds=build/gds/$$cell.gds -rd cell=$$cell -rd png=doc/$$cell.png -r layout/render.py || exit 1; \
	done

sim-typ: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) domain --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/, each whole
test: rtl osdi reduced unit
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

corners: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) monitor --corner $(CORNERS) --out build/corners

mc: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNERS) --samples 40 --out build/mc

# onset sigma at ss_cold with mismatch on one block, from its schematic
mc-split: rtl osdi
	for block in hfs_bias hfs_sense hfs_ring; do \
		$(PYTHON) benches/mismatch_split.py analog build/mc_split/$$block $$block && \
		$(SIGNOFF) sim $(CONFIG) onset --corner ss_cold --samples 40 --schematic \
			-D netlists=build/mc_split/$$block -j $(JOBS) --out build/mc_split/$$block/run || exit 1; \
	done

onset-rate: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) onset --corner tt,ss_cold,ff_hot --samples 0 --at rate=0.2,0.05 --out build/onset_rate

onset-trim: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNERS) --samples 0 --at code=0,4,8,12,15 -j $(JOBS) --out build/onset_trim

ring-op:
	$(SIGNOFF) sim $(CONFIG) ring_from_op --corner tt --schematic

# windows flagged on a quiet domain while vdd and vdda rise 50 mV, at ss_hot, slews in mV/us
SLEWS := 2,5,10,20,50,500
supply-slew: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) supply_slew --corner ss_hot --samples 0 --at slew=$(SLEWS) -j $(JOBS) --out build/supply_slew

latency-phase: rtl osdi reduced
	$(SIGNOFF) sim $(CONFIG) monitor --corner $(CORNERS) --samples 0 --at step_time=$(PHASES) --out build/latency_phase

crossings: rtl osdi
	$(SIGNOFF) sim benches/crossings.toml ring freq loop startup monitor \
		--corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_fast_passives,ff_slow_passives \
		--out build/crossings

# the model bench at the crossings, fitted on other points of each process like the corners
model-crossings: osdi
	$(SIGNOFF) sim benches/crossings.toml model --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot \
		-j $(JOBS) --out build/model_crossings

headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --corner $(CORNERS) --schematic --samples 0 --out build/headroom

sense-offset:
	$(SIGNOFF) sim $(CONFIG) sense_offset --corner $(CORNERS) --schematic --samples 0 --out build/sense_offset

clean:
	rm -rf build

# window counter testbench and reset test, in Icarus without signoff
logic:
	mkdir -p build/logic
	$(PYTHON) tests/logic/cases.py build/logic/logic_cases.svh
	iverilog -g2012 -Wall -I build/logic -o build/logic/hfs_counter_tb.vvp tests/logic/hfs_counter_tb.sv rtl/hfs_counter.sv
	iverilog -g2012 -Wall -o build/logic/reset_test.vvp tests/logic/reset_test.sv rtl/hfs_counter.sv
	cd build/logic && status=0; \
		vvp -n hfs_counter_tb.vvp || status=1; \
		vvp -n reset_test.vvp || status=1; \
		exit $$status

# window counter through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py build/flow

# model: block simulations and its transistor references at every corner, then the fit
model: osdi reduced
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) -j 5 --out build/model
	$(PYTHON) model/collect.py build/model model/fit.json
	$(PYTHON) model/hfs_model.py --fit model/fit.json

# datasheet from the last signoff runs, the latency scan and the model
# matplotlib comes from PyPI into a virtual environment under build/
DATASHEET_RUNS ?= build/signoff
DATASHEET_RUN ?= at commit $(shell git rev-parse --short HEAD)
DATASHEET_LATENCY ?= make latency-phase at commit $(shell git rev-parse --short HEAD)
DATASHEET_LATENCY_RUN ?= --latency build/latency_phase
DATASHEET_MODEL ?= make model at commit $(shell git rev-parse --short HEAD)
DATASHEET_TRIM ?= make onset-trim at commit $(shell git rev-parse --short HEAD)
DATASHEET_SLEW ?= make supply-slew at commit $(shell git rev-parse --short HEAD)
datasheet: build/venv/datasheet
	build/venv/bin/python doc/datasheet.py --runs $(DATASHEET_RUNS) $(DATASHEET_LATENCY_RUN) \
		--trim build/onset_trim --slew build/supply_slew \
		--fit model/fit.json --run-name "$(DATASHEET_RUN)" --latency-name "$(DATASHEET_LATENCY)" \
		--model-name "$(DATASHEET_MODEL)" --trim-name "$(DATASHEET_TRIM)" --slew-name "$(DATASHEET_SLEW)" --out doc

build/venv/datasheet: doc/requirements.txt
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet -r doc/requirements.txt
	touch $@
