PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/nasic.toml

CELLS := nasic_int1 nasic_int2 nasic_comp nasic_exc nasic_tmcap nasic_clkgen
CELL_NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells seq run test signoff cpu seq-check clean

all: cells seq

# LEAF CELLS
cells: $(CELL_NETLISTS)

# Subcell schematics and symbols sit beside their parent, so the folder goes on
# xschem's library path.
$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $(abspath $<)
	@test -s $@

include mk/seq.mk
include mk/tcltest.mk

# MAIN JOB
# The modulator at tt and 21 fF, through the sign-off command's single-bench run.
run: all
	signoff sim $(CONFIG) modulator --corner tt --at delta_ff=21

# WHAT CI RUNS
test: all tcltest signoff

signoff: all
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# CPU BENCHMARK
# Not a timed test. It appends the CPU seconds and time points of one
# 266-conversion modulator run at tt and 21 fF to $(BUILD)/cpu/results.txt.
cpu: all
	tclsh tools/cpu_run.tcl 266

# SEQUENCER AND CLOCK-GAP CHECK
# The kit-cell sequencer on transistors beside its event-driven view. It
# needs chgtol=1e-17 and about 70 CPU-minutes, so CI leaves it out.
seq-check: all
	signoff sim $(CONFIG) seq_check --corner tt

clean:
	rm -rf $(BUILD)
