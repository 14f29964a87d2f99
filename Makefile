# bauvco build and checks

PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl model fixtures test pytest signoff top crossings clean

all: rtl fixtures model layout-netlist

# compile the search for the co-simulation
rtl: $(BUILD)/rtl/amp_cal_cosim.vvp

$(BUILD)/rtl/amp_cal_cosim.vvp: rtl/amp_cal.sv rtl/amp_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# compile the behavioural model for ngspice
model: $(BUILD)/model/bauvco.osdi

$(BUILD)/model/bauvco.osdi: model/bauvco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# write the generated bench fixtures
fixtures: $(BUILD)/fixtures/seed.sp

$(BUILD)/fixtures/seed.sp: scripts/seed_fixture.py
	$(PYTHON) scripts/seed_fixture.py $@

# run the whole circuit at typical
top: all
	@echo "top: the whole circuit at tt on the extracted core, 0.9 us of transient, about 10 minutes"
	signoff sim -j 1 signoff/bauvco.toml top --corner tt

# run the tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration, and fail at the end if any failed.
signoff: all
	@failed=""; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

# draw the VCO core, its leaf cells and the calibration path with the kit's PCells and check the project's own rules
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS := vco_pair vco_caps vco_varactor tail_dac vco_core detector comparator nbias
LAYOUT_PICTURE := doc/core-layout.png
CALIBRATION_PICTURE := doc/calibration-layout.png

.PHONY: layout layout-netlist layout-picture layout-capacitance

layout:
	$(PYTHON_EXE) layout/core.py --out $(BUILD)/gds --work $(BUILD)/layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

# write the netlists that signoff simulates in place of Magic's, with the parallel fingers
# merged, in the cells that hold them the varactors put back, and the tank nets' routing resistance
layout-netlist: export OMP_NUM_THREADS = 1
layout-netlist: layout
	$(PYTHON_EXE) layout/extract.py $(BUILD)/gds/vco_pair.gds vco_pair $(BUILD)/layout/vco_pair.spice \
		--schematic ip/vco_pair.sp --no-varactors --work $(BUILD)/layout/extract --routing outp outn
	$(PYTHON_EXE) layout/extract.py $(BUILD)/gds/tail_dac.gds tail_dac $(BUILD)/layout/tail_dac.spice \
		--schematic ip/tail_dac.sp --no-varactors --work $(BUILD)/layout/extract
	$(PYTHON_EXE) layout/extract.py $(BUILD)/gds/vco_varactor.gds vco_varactor $(BUILD)/layout/vco_varactor.spice \
		--schematic ip/vco_varactor.sp --work $(BUILD)/layout/extract --routing outp outn
	$(PYTHON_EXE) layout/extract.py $(BUILD)/gds/vco_core.gds vco_core $(BUILD)/layout/vco_core.spice \
		--schematic ip/vco_core.sp --prefix xvaractor_ --work $(BUILD)/layout/extract --routing outp outn

# draw the pictures of the core and of the calibration path for the documents
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/vco_core.gds $(LAYOUT_PICTURE)
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/detector.gds $(BUILD)/gds/comparator.gds $(BUILD)/gds/nbias.gds \
		$(CALIBRATION_PICTURE) --width 1000

# print the differential capacitance that the drawn core adds to the tank at typical, against
# the schematic with its estimated wire loads, for the trim of the fixed caps
layout-capacitance: layout-netlist
	@for view in --schematic ""; do \
		signoff sim signoff/vco_core.toml core_ac --corner tt $$view | sed -n 's/.*c_core_ff=\([-0-9.e+]*\).*/\1/p'; \
	done | awk 'NR == 1 {schematic = $$1} NR == 2 {drawn = $$1} \
		END {printf "layout-capacitance: schematic %.1f fF, drawn %.1f fF, added %.1f fF differential\n", schematic, drawn, drawn - schematic}'

# run each block's shortest bench once at each crossing of the ranges, and the whole circuit at two, outside CI
crossings: all
	bash scripts/crossings.sh

clean:
	rm -rf $(BUILD)
