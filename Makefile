# Trovane build and benches

SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
TEST_PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/trovane.toml
export TMPDIR := /tmp

SPD ?= fast
CORNER ?= tt
VDD ?=
T ?=
BENCH ?=

NETLISTS := netlist/trovane_column.spice netlist/trovane_sram16x16.spice
STIMULUS := build/stim/pattern_fast.txt build/stim/pattern_slow.txt \
    build/stim/drive_read_access.txt build/stim/drive_power.txt build/stim/drive_idle.txt \
    build/stim/drive_read_slow.txt
KIT_BUFFER := build/extracted/sky130_fd_sc_hd__buf_2.spice

.PHONY: all netlists stimulus test signoff pattern mc crossings core core-inputs core-plot drc lvs pex model flow clean

all: netlists stimulus $(KIT_BUFFER) ctrl-spice core

include rtl/ctrl.mk

netlists: $(NETLISTS)

$(NETLISTS): scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py --out netlist

stimulus: $(STIMULUS)

# The controller's RTL runs in Icarus before ngspice, and its outputs reach the decks as
# XSPICE d_source files. Icarus inside ngspice (d_cosim) ran ahead of rejected time steps
# and voided runs with "time reversal" errors.
# The controller places kit cells by name, so Icarus reads the kit's functional models.
KIT_VERILOG_FLAGS := -DFUNCTIONAL -DUNIT_DELAY=\#1

build/stim/pattern_%.vvp: benches/pattern_tb.sv benches/stim_file.sv rtl/trovane_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 $(KIT_VERILOG_FLAGS) $(if $(filter slow,$*),-DSLOW) -s trovane_pattern_stim -o $@ $^ $(CTRL_SIM_SOURCES)

build/stim/drive_%.vvp: benches/drive_tb.sv benches/stim_file.sv rtl/trovane_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 $(KIT_VERILOG_FLAGS) -D$(shell echo $* | tr a-z A-Z) -s trovane_drive_stim -o $@ $^ $(CTRL_SIM_SOURCES)

build/stim/%.txt: build/stim/%.vvp
	vvp -n $< +out=$@ > $(@:.txt=.log)
	@test -s $@ || { cat $(@:.txt=.log); rm -f $@; exit 1; }

$(KIT_BUFFER):
	$(SIGNOFF) extract $(CONFIG) sky130_fd_sc_hd__buf_2

test:
	$(TEST_PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CORE_CONFIG) -j 5
	$(SIGNOFF) run $(CONFIG) -j 5

pattern: all
	@$(PYTHON) scripts/run_pattern.py --config $(CONFIG) --spd '$(SPD)' --corner '$(CORNER)' \
	    --vdd '$(VDD)' --temp '$(T)'

mc: all
	@$(PYTHON) scripts/run_mc.py --config $(CONFIG) --bench '$(BENCH)'

crossings: all
	@$(PYTHON) scripts/run_crossings.py --config $(CONFIG)

# Drawn column: layout/column.py writes every leaf cell and the column, trovane_core, to build/gds.
# signoff runs Magic's and the kit's KLayout DRC, Magic extraction and netgen LVS on them.
KLAYOUT_PYTHON ?= $(PYTHON)
CORE_CONFIG := signoff/core.toml
CORE_GDS := build/gds/trovane_core.gds

core: $(CORE_GDS)

$(CORE_GDS): layout/column.py
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { \
	    echo "make core: $(KLAYOUT_PYTHON) has no klayout module (set KLAYOUT_PYTHON)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/column.py --out build/gds

core-inputs:
	@test -f $(CORE_GDS) || { echo "make $(MAKECMDGOALS): $(CORE_GDS) is missing, run make core first" >&2; exit 1; }
	@for file in netlist/trovane_core.spice $(CORE_CONFIG); do \
	    test -f $$file || { echo "make $(MAKECMDGOALS): $$file is missing" >&2; exit 1; }; done

drc: core-inputs
	$(SIGNOFF) run $(CORE_CONFIG) --only drc

lvs: core-inputs
	$(SIGNOFF) run $(CORE_CONFIG) --only lvs

# the picture of the drawn column in the README
core-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(CORE_GDS) doc/plots/column_layout.png --turn --width 1200 --height 200

# extraction of every drawn cell, then the column's own read and read_access at CORNER
pex: all core-inputs
	$(SIGNOFF) run $(CORE_CONFIG) --only pex
	$(SIGNOFF) sim $(CORE_CONFIG) core_read --corner $(CORNER) --out build/pex/core_read_$(CORNER)
	$(SIGNOFF) sim $(CONFIG) read_access --corner $(CORNER) --out build/pex/read_access_$(CORNER)

model:
	@echo "make model: the timed SystemVerilog model is not built yet" >&2; exit 2

flow:
	@echo "make flow: the controller's OpenROAD flow script is not built yet" >&2; exit 2

clean:
	rm -rf build

.SECONDARY:
