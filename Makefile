# drytrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_GATES := build/seq/drytrim_seq.v
SEQ := build/seq/drytrim_seq.spice
SEQ_VVP := build/seq/drytrim_seq.vvp

.PHONY: all stair seq test pytest signoff loop clean layout layout-png crossings

all: stair

# synthesise the sequencer onto the kit's standard cells
seq: $(SEQ) $(SEQ_VVP)

$(SEQ_GATES): rtl/drytrim_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

# netlist the gates on the kit's transistor-level cells
$(SEQ): $(SEQ_GATES) scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py $(SEQ_GATES) $@

# compile the gates with the kit's cell models for the staircase's co-simulation
# Icarus rejects the models' ifnone edge paths, so a copy without them is compiled. Every path delay in the
# models is zero and Icarus ignores specify blocks by default, so the function is unchanged.
$(SEQ_VVP): $(SEQ_GATES) $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $(KIT_VERILOG)/sg13g2_stdcell.v > build/seq/sg13g2_stdcell_icarus.v
	printf '`timescale 1ns / 10ps\n' > build/seq/timescale.v
	iverilog -g2012 -s drytrim_seq -o $@ build/seq/timescale.v $(SEQ_GATES) build/seq/sg13g2_stdcell_icarus.v \
		$(KIT_VERILOG)/sg13g2_udp.v

# run the nominal staircase at the typical corner, without the mismatch samples
stair: seq build/schematic/int1.spice
	signoff sim signoff/drytrim.toml stair --corner tt --samples 0 --out build/signoff/stair

# run each block's shortest bench at the crossings beyond the sign-off corners (not part of CI)
# A bench that misses a row or fails is named at the end, and the target then fails.
CROSSINGS := slow_high fast_low tt_wcs tt_bcs
CROSSING_BENCHES := ref loops cmp cmfb int2 int1

crossings: seq layout
	@mkdir -p build/crossings; missed=""; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.log 2>&1 || missed="$$missed $$bench@$$corner"; \
	  grep -E "^$$bench |^row .*missed" build/crossings/$$bench-$$corner.log || true; \
	done; done; \
	if [ -n "$$missed" ]; then echo "rows missed or runs failed:$$missed"; exit 1; fi

# check the loop coefficients in a discrete-time loop
loop:
	$(PYTHON) scripts/loop_check.py

# draw int1 and measure its latch-up and wide-metal rules
layout: build/gds/int1.gds build/schematic/int1.spice
	$(PYTHON) layout/kit_rules.py build/gds/int1.gds

# int1's schematic without its estimated wire loads, which the drawn cell replaces
build/schematic/int1.spice: cells/int1.spice
	mkdir -p build/schematic
	sed '/^\.include wires\/int1\.spice$$/d' $< > $@

build/gds/int1.gds: layout/int1.py cells/int1.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py \
		-rd netlist=cells/int1.spice -rd gds=$@

# picture of the drawn int1 for the datasheet
layout-png: build/gds/int1.gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py \
		-rd gds=build/gds/int1.gds -rd png=doc/int1-layout.png

test: pytest signoff

pytest: seq
	$(PYTHON) -m pytest -q tests

# The configurations run at the same time, each into its own log, which is printed whole when all have ended;
# the target fails if any run exits non-zero.
signoff: seq layout
	@mkdir -p build/signoff-logs; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
