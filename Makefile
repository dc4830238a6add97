# Mintide build and test

SIGNOFF ?= signoff
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
BUILD := build

.PHONY: all rtl layout test test-rtl test-model signoff demo blocks crossings mismatch logic flow plots clean

all: rtl layout

rtl: $(BUILD)/sequencer

$(BUILD)/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/gds/pga_core.gds $(BUILD)/pex/pga_core.spice

$(BUILD)/gds/pga_core.gds: layout/pga_core.tcl layout/extblock.py
	mkdir -p $(BUILD)/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pga_core.tcl > $(BUILD)/gds/pga_core.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# The netlist that the sign-off simulates for pga_core (layout/extract.tcl).
# Read back from the GDS, every labelled net is a port of Magic's subcircuit.
# The header is replaced by the schematic's, so that the inner labels name
# inner nets. A port that Magic does not have is left unconnected and named
# here; LVS in the sign-off refuses such a layout. Capacitors to metal that
# reaches no device (floating pieces, which would leave the operating point
# singular) are left out. The MOS get pre_layout=0: the kit's models
# otherwise add their own estimate of the overlap and fringe capacitance,
# which the extraction already holds.
$(BUILD)/pex/pga_core.spice: $(BUILD)/gds/pga_core.gds layout/extract.tcl
	mkdir -p $(BUILD)/pex
	rm -f $@ $(BUILD)/pex/pga_core_flat.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/pex/extract.log 2>&1
	header=$$(grep -m1 '^\.subckt pga_core ' spice/pga_core.spice); \
	magic_ports=" $$(awk '/^\.subckt /{on=1; $$1=$$2=""; print; next} on&&/^\+/{$$1=""; print; next} {on=0}' $(BUILD)/pex/pga_core_flat.spice | tr -s ' \n' '  ') "; \
	for port in $${header#.subckt pga_core }; do \
		case "$$magic_ports" in *" $$port "*) ;; *) echo "warning: pga_core port $$port is on no device of the layout" ;; esac; \
	done; \
	awk -v header="$$header" '/^\.subckt /{print header; skip=1; next} skip&&/^\+/{next} /^\.ends/{print ".ends pga_core"; skip=0; next} {skip=0; print}' $(BUILD)/pex/pga_core_flat.spice > $(BUILD)/pex/pga_core.ports.spice
	awk 'NR==FNR {if ($$1 ~ /^X/) for (i = 2; i <= 5 && $$i !~ /=/; i++) on_device[$$i] = 1; next} \
		$$1 ~ /^C/ && !(($$2 in on_device) && ($$3 in on_device)) {dropped++; next} \
		$$1 ~ /^X/ && / sg13_hv_[np]mos / {print $$0 " pre_layout=0"; next} {print} \
		END {print "* " dropped+0 " capacitors to metal that reaches no device left out"}' \
		$(BUILD)/pex/pga_core.ports.spice $(BUILD)/pex/pga_core.ports.spice > $@

$(BUILD)/sequencer_tb: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# SHORT TESTS
test-rtl: $(BUILD)/sequencer_tb
	vvp -n $(BUILD)/sequencer_tb | tee $(BUILD)/sequencer_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/sequencer_tb.log

# measurement code of the model benches, and their sweep on a stand-in
test-model:
	python3 -m unittest tests.test_model tests.test_trim

# SIGN-OFF
# Every configuration in signoff/, the drawn core before the macro that simulates it
CONFIGS := signoff/pga_core.toml $(filter-out signoff/pga_core.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: all test-rtl test-model
	for config in $(CONFIGS); do \
		log=$(BUILD)/signoff_$$(basename $$config .toml).log; \
		$(SIGNOFF) run $$config | tee $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done
	cp $(BUILD)/signoff_mintide.log $(BUILD)/signoff.log
	echo "open items:"
	grep -v '^#' signoff/pending | grep .

demo: all
	$(SIGNOFF) sim signoff/mintide.toml step_up --corner typical

# SEQUENCER
# Model bench and reset test in Icarus, and the OpenROAD flow, each in a fresh folder
logic:
	rm -rf $(BUILD)/logic
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) tests/logic.sh | tee $(BUILD)/logic.log
	grep -q '^failures = 0$$' $(BUILD)/logic.log
	grep -q '^reset_unknowns = 0$$' $(BUILD)/logic.log

flow:
	rm -rf $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) flow/run.sh | tee $(BUILD)/flow.log

# DATASHEET PLOTS
# The curves of doc/datasheet.md, simulated into build/plots/ and drawn into
# doc/ by doc/plots.py. PYTHON_EXE can be the EDA tools' own environment, so
# the plots have an interpreter of their own, and matplotlib is installed
# into it from PyPI where it is missing. A model run whose row fails still
# leaves its data, and plots.py refuses a run folder that has none.
PLOT_PYTHON ?= python3
PLOTS := $(BUILD)/plots
PLOT_CORNERS := typical,slow_cold,slow_hot,fast_hot

plots: all
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || $(PLOT_PYTHON) -m pip install -q matplotlib || $(PLOT_PYTHON) -m pip install -q --break-system-packages matplotlib
	mkdir -p $(PLOTS)
	$(SIGNOFF) sim benches/plots.toml plot_gain --corner $(PLOT_CORNERS) -j 2 --out $(PLOTS)/gain | tee $(PLOTS)/gain.log
	$(SIGNOFF) sim benches/plots.toml plot_step_up plot_step_down --corner typical -j 2 --out $(PLOTS)/steps | tee $(PLOTS)/steps.log
	$(SIGNOFF) sim signoff/mintide.toml model --corner $(PLOT_CORNERS) -j 2 --out $(PLOTS)/model | tee $(PLOTS)/model.log || true
	$(PLOT_PYTHON) doc/plots.py $(PLOTS) --out doc
	klayout -zz -r layout/plot.py -rd gds=$(BUILD)/gds/pga_core.gds -rd png=doc/pga_core_layout.png

# Block benches with no row of their own, at typical unless CORNER is given
BLOCK_BENCHES := bias_lines shifters ladder_taps comparator_trip ref_mux_select detector_transfer
CORNER ?= typical

blocks: rtl
	for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim benches/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Runs outside CI, recorded in doc/notes/corner-crossings.md and doc/notes/mismatch.md
CROSSINGS := slow_cold_high,fast_hot_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs
CROSSING_BENCHES := bias_lines shifters ladder_taps comparator_trip ref_mux_select detector_mismatch switch_gate gain noise loops levels_ends step_up
JOBS ?= 5

crossings: rtl layout
	$(SIGNOFF) sim benches/crossings.toml powerdown_op -j $(JOBS) --corner slow_cold_high,slow_cold_high_bcs --samples 10 --out $(BUILD)/crossings_op | tee $(BUILD)/crossings_op.log
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --corner $(CROSSINGS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log

mismatch: rtl layout
	$(SIGNOFF) sim signoff/mintide.toml levels_ends -j $(JOBS) --corner typical,slow_cold,slow_hot --samples 10 --seed 1 --out $(BUILD)/mismatch/levels_ends | tee $(BUILD)/mismatch_levels_ends.log
	$(SIGNOFF) sim benches/blocks.toml comparator_offset -j $(JOBS) --corner typical,slow_cold,slow_hot,fast_hot --samples 2 --seed 1 --out $(BUILD)/mismatch/comparator | tee $(BUILD)/mismatch_comparator.log
	$(SIGNOFF) sim benches/blocks.toml detector_mismatch -j $(JOBS) --corner typical,slow_cold,slow_hot,fast_hot --samples 10 --seed 1 --out $(BUILD)/mismatch/detector | tee $(BUILD)/mismatch_detector.log
	$(SIGNOFF) sim signoff/mintide.toml switch_gate -j $(JOBS) --corner slow_cold,slow_hot --samples 10 --seed 1 --out $(BUILD)/mismatch/switch_gate | tee $(BUILD)/mismatch_switch_gate.log

clean:
	rm -rf $(BUILD)
