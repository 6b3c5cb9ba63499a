# Readout builds, benches and sign-off
CONFIG := signoff/readout.toml
CORNER ?= tt
SEGMENT_PERIODS := 4
BENCHES := startup loop comparator charge_pump bias sampler shifters

.PHONY: rtl layout pictures convert $(BENCHES) unit signoff test clean

rtl: build/rtl/sequencer_p$(SEGMENT_PERIODS)

build/rtl/sequencer_p%: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Psequencer.PERIODS=$* -o $@ $<

# drawn core, one Magic Tcl script a cell, GDS written into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := ota comparator

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# layout pictures in doc/, from the built GDS
pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py \
			-rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png; \
	done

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
