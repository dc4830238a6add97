# Mintide build and test

SIGNOFF ?= signoff
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
BUILD := build

.PHONY: all rtl layout test test-rtl signoff demo blocks crossings mismatch clean

all: rtl layout

rtl: $(BUILD)/sequencer

$(BUILD)/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/gds/pga_core.gds

$(BUILD)/gds/pga_core.gds: layout/pga_core.tcl layout/extblock.py
	mkdir -p $(BUILD)/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pga_core.tcl > $(BUILD)/gds/pga_core.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

$(BUILD)/sequencer_tb: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# SHORT TESTS
test-rtl: $(BUILD)/sequencer_tb
	vvp -n $(BUILD)/sequencer_tb | tee $(BUILD)/sequencer_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/sequencer_tb.log

# SIGN-OFF
# Every configuration in signoff/, the drawn core before the macro that simulates it
CONFIGS := signoff/pga_core.toml $(filter-out signoff/pga_core.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: all test-rtl
	for config in $(CONFIGS); do \
		log=$(BUILD)/signoff_$$(basename $$config .toml).log; \
		$(SIGNOFF) run $$config | tee $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done
	cp $(BUILD)/signoff_mintide.log $(BUILD)/signoff.log
	echo "open items:"
	grep -v '^#' signoff/pending | grep .

demo: rtl
	$(SIGNOFF) sim signoff/mintide.toml step_up --corner typical

# Block benches with no row of their own, at typical unless CORNER is given
BLOCK_BENCHES := bias_lines shifters ladder_taps comparator_trip ref_mux_select detector_transfer
CORNER ?= typical

blocks: rtl
	for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Runs outside CI, recorded in doc/notes/corner-crossings.md and doc/notes/mismatch.md
CROSSINGS := slow_cold_high,fast_hot_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs
CROSSING_BENCHES := bias_lines shifters ladder_taps comparator_trip ref_mux_select detector_mismatch gain noise loops levels_ends step_up
JOBS ?= 5

crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --corner $(CROSSINGS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log
	$(SIGNOFF) sim benches/crossings.toml powerdown_op -j $(JOBS) --corner slow_cold_high --samples 10 --out $(BUILD)/crossings_op | tee $(BUILD)/crossings_op.log

mismatch: rtl
	$(SIGNOFF) sim signoff/mintide.toml levels_ends -j $(JOBS) --corner typical,slow_cold,fast_hot --samples 10 --out $(BUILD)/mismatch/levels_ends | tee $(BUILD)/mismatch_levels_ends.log
	$(SIGNOFF) sim benches/blocks.toml comparator_offset -j $(JOBS) --corner typical,slow_cold,slow_hot,fast_hot --samples 2 --seed 1 --out $(BUILD)/mismatch/comparator | tee $(BUILD)/mismatch_comparator.log
	$(SIGNOFF) sim benches/blocks.toml detector_mismatch -j $(JOBS) --corner typical,slow_cold,slow_hot,fast_hot --samples 10 --seed 1 --out $(BUILD)/mismatch/detector | tee $(BUILD)/mismatch_detector.log

clean:
	rm -rf $(BUILD)
