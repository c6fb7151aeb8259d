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

.PHONY: all rtl osdi layout layout-png sim-typ test unit corners mc mc-split onset-rate onset-trim ring-op \
	latency-phase crossings headroom sense-offset clean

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
