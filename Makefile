# Mintide build and test

SIGNOFF ?= signoff
BUILD := build

.PHONY: all rtl test test-rtl signoff demo blocks clean

all: rtl

rtl: $(BUILD)/sequencer

$(BUILD)/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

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
