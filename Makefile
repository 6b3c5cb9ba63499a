# Readout builds, benches and sign-off
CONFIG := signoff/readout.toml
CORNER ?= tt
BENCHES := startup loop comparator charge_pump bias bias_loops sampler shifters power_down junctions rules

.PHONY: rtl layout extracted pictures crossings convert $(BENCHES) unit signoff datasheet test clean

# the segment sequencer alone, which the analog benches run in d_cosim
rtl: build/rtl/segment_sequencer

build/rtl/segment_sequencer: rtl/segment_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# drawn core, one Magic Tcl script a cell, GDS written into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := ota comparator iref_clamp charge_pump bias sampler integrator_network \
	switch_driver level_up level_down pd_input

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# extraction of the drawn core with its parallel fingers merged, for the whole-circuit benches
extracted: $(LAYOUT_CELLS:%=build/extracted/merged/%.spice)

build/extracted/merged/%.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract signoff/core.toml $*
	mkdir -p build/extracted/merged
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# layout pictures in doc/, from the built GDS
pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py \
			-rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png; \
	done

# one nominal conversion of -2, 25 and 50 mV, without the mismatch samples
convert: rtl extracted
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0 --out build/convert
	@grep '^cycle' build/convert/spec/convert/$(CORNER)/post.log

$(BENCHES): rtl extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the model of errors and noise, with its block simulations and its transistor check
.PHONY: model
model: rtl extracted
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# the scan of the second charge budget, from the model runs of the three corners (make model at each)
# and today's start-up at each corner and at the fast crossing (signoff sim ... startup --out
# build/startup/CORNER, and --corner ff_hot --at vdd=3.0 --out build/startup/crossing)
.PHONY: scan
SCAN_CORNERS := tt ss_cold ff_hot
scan:
	python3 -m model.scan $(foreach corner,$(SCAN_CORNERS),build/model/$(corner)/spec/model/$(corner)/model.json) \
		--startup $(foreach case,$(SCAN_CORNERS) crossing,$(case)=build/startup/$(case)/spec/values.csv)

# the sequencer's Icarus testbench and reset test, and its OpenROAD flow, each built in its own run folder
.PHONY: sequencer flow
sequencer flow:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# each block's shortest bench at the crossings, once, outside CI; writes doc/crossings.md
crossings: rtl extracted
	python3 crossings/run.py

# every configuration in signoff/, whole
signoff: rtl extracted
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; exit $$status

# datasheet and its curves in doc/, from the runs that the last make signoff left in build/signoff
datasheet:
	python3 doc/datasheet.py

test: unit signoff
	$(MAKE) datasheet

clean:
	rm -rf build
