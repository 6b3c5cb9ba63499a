# Readout builds, benches and sign-off
CONFIG := signoff/readout.toml
CORNER ?= tt
SEGMENT_PERIODS := 4
BENCHES := startup loop comparator charge_pump bias sampler shifters

.PHONY: rtl convert $(BENCHES) unit signoff test clean

rtl: build/rtl/sequencer_p$(SEGMENT_PERIODS)

build/rtl/sequencer_p%: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Psequencer.PERIODS=$* -o $@ $<

convert: rtl
	signoff sim $(CONFIG) convert --corner $(CORNER)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: rtl
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
