PYTHON ?= python3

# ngspice lowercases the whole deck, the co-simulation's image path included, so a project path
# with capitals cannot be opened there; refuse it before any work
ifneq ($(shell printf '%s' '$(CURDIR)' | tr -cd 'A-Z'),)
$(error the project path $(CURDIR) holds capital letters, which ngspice lowercases in the \
	sequencer image's path; clone the project under a path in lower case)
endif
OSDI   := build/osdi/actuator.osdi build/osdi/mintrip_model.osdi
SEQ    := build/seq/mintrip_seq.vvp
GATES  := build/seq/mintrip_seq_gates.spice

.PHONY: all layout layout-png gates gates-sim test demo signoff crossings model-sweep threshold-mismatch clean

LAYOUT_CELLS ?= $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
GDS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(OSDI) $(SEQ) $(GDS)

layout: $(GDS)

# each drawn block from its Magic script
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@

build/osdi/%.osdi: models/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# simulation image of the sequencer for d_cosim in the transistor benches
$(SEQ): rtl/mintrip_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the sequencer through the stock OpenROAD flow, its powered netlist, and that netlist on the kit's
# cell subcircuits for the gate-level benches
gates: build/flow/mintrip_seq_final.v $(GATES)

build/flow/mintrip_seq_final.v: rtl/mintrip_seq.sv flow/config.mk flow/constraint.sdc \
		flow/powered_netlist.tcl flow/run.sh
	flow/run.sh build/flow
	cp build/flow/results/sky130hd/mintrip_seq/base/6_final_pwr.v $@

$(GATES): build/flow/mintrip_seq_final.v scripts/gates_spice.py
	$(PYTHON) scripts/gates_spice.py $< -o $@

# the layout pictures in doc/, through KLayout's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: $(GDS)
	for cell in $(LAYOUT_CELLS); do \
		$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# each drawn block's own configuration first, then the whole driver
test: all
	$(PYTHON) -m pytest -q tests
	for cell in $(LAYOUT_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/mintrip.toml

signoff: all
	signoff run signoff/mintrip.toml

demo: all
	signoff sim signoff/mintrip.toml demo --corner tt

# each block's shortest bench at the crossing corners, outside CI; doc/corners.md shows the result
CROSSING_BENCHES := bias drive sense chain comp pwr startup
CROSSING_CORNERS := ss_cold,ff_hot_lowsup,ss_passives_low,ff_passives_high
crossings: all
	mkdir -p build/crossings
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
		--out build/crossings/run 2>&1 | tee build/crossings/crossings.log
	$(PYTHON) scripts/crossings_table.py build/crossings/run/spec/values.csv build/crossings/crossings.log \
		> build/crossings/table.md

# the long sweep on the model at each corner: every trim code's threshold and the margin over series
# resistance, as CSV and plots in build/model_sweep/CORNER/
model-sweep: all
	mkdir -p build/model_sweep
	signoff sim signoff/mintrip.toml model_sweep_long --corner tt,ss_cold,ff_hot -j 3 \
		--out build/model_sweep/run 2>&1 | tee build/model_sweep/run.log

# the threshold under mismatch at ss_cold and ff_hot, outside CI for its time (about 200 CPU s a
# sample, each branch away from 27 C run whole); the first ten samples of each
THRESHOLD_SAMPLES ?= 10
threshold-mismatch: all
	mkdir -p build/threshold_mismatch
	signoff sim signoff/mintrip.toml threshold --corner ss_cold,ff_hot --samples $(THRESHOLD_SAMPLES) \
		--out build/threshold_mismatch/run 2>&1 | tee build/threshold_mismatch/run.log

# the routed sequencer at transistor level, outside CI (about 900 CPU s a corner for the reset,
# 1150 s for the sleep): its reset from VDDS at 0 V at every corner, and the sleep current at ff_hot
gates-sim: all gates
	mkdir -p build/gates
	signoff sim signoff/gates.toml seq_reset --corner tt,ss_cold,ff_hot -j 3 \
		--out build/gates/reset 2>&1 | tee build/gates/reset.log
	signoff sim signoff/gates.toml sleep_gates --corner ff_hot \
		--out build/gates/sleep 2>&1 | tee build/gates/sleep.log

clean:
	rm -rf build
