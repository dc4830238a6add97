# Mintide build and test

SIGNOFF ?= signoff
BUILD := build

.PHONY: all rtl layout test test-rtl signoff demo blocks clean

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
signoff: rtl
	$(SIGNOFF) run signoff/mintide.toml

test: rtl test-rtl
	$(SIGNOFF) run signoff/mintide.toml | tee $(BUILD)/signoff.log
	tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	grep -c . signoff/pending >/dev/null && echo "open items:" && grep -v '^#' signoff/pending

demo: rtl
	$(SIGNOFF) sim signoff/mintide.toml step_up --corner typical

# Block benches with no row of their own, at typical unless CORNER is given
BLOCK_BENCHES := bias_lines shifters ladder_taps comparator_trip ref_mux_select detector_transfer
CORNER ?= typical

blocks: rtl
	for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

clean:
	rm -rf $(BUILD)
