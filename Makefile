CONFIG := signoff/hardfaultsense.toml
SIGNOFF := signoff
PYTHON := python3

.PHONY: all rtl sim-typ test unit corners mc onset-rate ring-op clean

all: rtl

rtl: build/rtl/hfs_counter.vvp

build/rtl/hfs_counter.vvp: rtl/hfs_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

sim-typ: rtl
	$(SIGNOFF) sim $(CONFIG) domain --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

test: rtl unit
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

corners: rtl
	$(SIGNOFF) sim $(CONFIG) monitor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/corners

onset-rate:
	$(SIGNOFF) sim $(CONFIG) onset --corner tt --samples 0 --at rate=0.2,0.05 --out build/onset_rate

ring-op:
	$(SIGNOFF) sim $(CONFIG) ring_from_op --corner tt

mc:
	$(SIGNOFF) sim $(CONFIG) onset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 40 --out build/mc

clean:
	rm -rf build
