PYTHON ?= python3
OSDI   := build/osdi/actuator.osdi
SEQ    := build/seq/mintrip_seq.vvp

.PHONY: all test demo signoff clean

all: $(OSDI) $(SEQ)

$(OSDI): models/actuator.va
	mkdir -p $(@D)
	openvaf $< -o $@

# simulation image of the sequencer for d_cosim in the transistor benches
$(SEQ): rtl/mintrip_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mintrip.toml

signoff: all
	signoff run signoff/mintrip.toml

demo: all
	signoff sim signoff/mintrip.toml demo --corner tt

clean:
	rm -rf build
