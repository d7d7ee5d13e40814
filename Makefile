# drytrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq/drytrim_seq.spice

.PHONY: all stair seq test pytest signoff loop clean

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

test: pytest signoff

pytest: $(SEQ)
	$(PYTHON) -m pytest -q tests

signoff: $(SEQ)
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
