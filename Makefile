# drytrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq/drytrim_seq.spice

.PHONY: all stair seq test pytest signoff loop clean layout

all: stair

# synthesise the sequencer onto the kit's standard cells
seq: $(SEQ)

$(SEQ): rtl/drytrim_seq.sv scripts/synth_seq.tcl scripts/seq_to_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl
	$(PYTHON) scripts/seq_to_spice.py build/seq/drytrim_seq.v $@

# run the staircase at the typical corner
stair: $(SEQ)
	signoff sim signoff/drytrim.toml stair --corner tt --out build/signoff/stair

# check the loop coefficients in a discrete-time loop
loop:
	$(PYTHON) scripts/loop_check.py

# draw int1 and measure its latch-up and wide-metal rules
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py \
		-rd netlist=cells/int1.spice -rd gds=build/gds/int1.gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py \
		-rd gds=build/gds/int1.gds -rd png=doc/int1-layout.png
	$(PYTHON) layout/kit_rules.py build/gds/int1.gds

test: pytest signoff

pytest: $(SEQ)
	$(PYTHON) -m pytest -q tests

signoff: $(SEQ)
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
