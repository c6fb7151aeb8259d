CONFIG := signoff/hardfaultsense.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
SIGNOFF := signoff
PYTHON := python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS := 4

# one window period after the gate opens at 8.85 us, in eighths
PHASES := 8.85u,9.0875u,9.325u,9.5625u,9.8u,10.0375u,10.275u,10.5125u

.PHONY: all rtl osdi layout layout-png sim-typ test unit corners mc mc-split onset-rate onset-trim ring-op datasheet \
	latency-phase crossings headroom sense-offset clean logic flow model

all: rtl osdi layout

rtl: build/rtl/hfs_counter.vvp

build/rtl/hfs_counter.vvp: rtl/hfs_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

osdi: build/osdi/step_limit.osdi

build/osdi/step_limit.osdi: benches/step_limit.va
	mkdir -p build/osdi
	openvaf $< -o $@

layout:
	$(KLAYOUT) -r layout/hfs_sense.py
	$(KLAYOUT) -r layout/hfs_ring.py
	$(PYTHON) layout/rules.py build/gds/hfs_sense.gds build/gds/hfs_ring.gds

layout-png: layout
	$(KLAYOUT) -rd gds=build/gds/hfs_sense.gds -rd cell=hfs_sense -rd png=doc/hfs_sense.png -r layout/render.py
	$(KLAYOUT) -rd gds=build/gds/hfs_ring.gds -rd cell=hfs_ring -rd png=doc/hfs_ring.png -r layout/render.py

sim-typ: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) domain --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/, each whole
test: rtl osdi layout unit
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

corners: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) monitor --corner $(CORNERS) --out build/corners

mc: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) onset --corner $(CORNERS) --samples 40 --out build/mc

# onset sigma at ss_cold with mismatch on one block, from its schematic
mc-split: rtl osdi
	for block in hfs_bias hfs_sense hfs_ring; do \
		$(PYTHON) benches/mismatch_split.py analog build/mc_split/$$block $$block && \
		$(SIGNOFF) sim $(CONFIG) onset --corner ss_cold --samples 40 --schematic \
			-D netlists=build/mc_split/$$block -j $(JOBS) --out build/mc_split/$$block/run || exit 1; \
	done

onset-rate: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) onset --corner tt,ss_cold,ff_hot --samples 0 --at rate=0.2,0.05 --out build/onset_rate

onset-trim: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) onset --corner tt --samples 0 --at code=0,7,8,9,15 --out build/onset_trim

ring-op:
	$(SIGNOFF) sim $(CONFIG) ring_from_op --corner tt --schematic

latency-phase: rtl osdi layout
	$(SIGNOFF) sim $(CONFIG) monitor --corner $(CORNERS) --samples 0 --at step_time=$(PHASES) --out build/latency_phase

crossings: rtl osdi
	$(SIGNOFF) sim benches/crossings.toml ring freq loop startup monitor \
		--corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_fast_passives,ff_slow_passives \
		--out build/crossings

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
model: osdi layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) -j 5 --out build/model
	$(PYTHON) model/collect.py build/model model/fit.json
	$(PYTHON) model/hfs_model.py --fit model/fit.json

# datasheet from the last signoff runs, the latency scan and the model
# matplotlib comes from PyPI into a virtual environment under build/
DATASHEET_RUNS ?= build/signoff
DATASHEET_RUN ?= at commit $(shell git rev-parse --short HEAD)
DATASHEET_LATENCY ?= make latency-phase at commit $(shell git rev-parse --short HEAD)
DATASHEET_MODEL ?= make model at commit $(shell git rev-parse --short HEAD)
datasheet: build/venv/datasheet
	build/venv/bin/python doc/datasheet.py --runs $(DATASHEET_RUNS) --latency build/latency_phase \
		--fit model/fit.json --run-name "$(DATASHEET_RUN)" --latency-name "$(DATASHEET_LATENCY)" \
		--model-name "$(DATASHEET_MODEL)" --out doc

build/venv/datasheet: doc/requirements.txt
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet -r doc/requirements.txt
	touch $@
