# Trovane timing controller: synthesis, transistor netlist, reset test

CTRL_BUILD ?= build/ctrl
CTRL_NETLIST := $(CTRL_BUILD)/trovane_ctrl_synth.v
CTRL_SPICE := $(CTRL_BUILD)/trovane_ctrl.spice
CTRL_CONFIG ?= signoff/trovane.toml
CTRL_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The RTL places kit cells by name, so every Icarus run of it reads the kit's models
CTRL_SIM_SOURCES := $(CTRL_KIT_VERILOG)/primitives.v $(CTRL_KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: ctrl-synth ctrl-spice ctrl-reset ctrl-test sta

ctrl-synth: $(CTRL_NETLIST)

# abc hangs unless TMPDIR points at /tmp
$(CTRL_NETLIST): rtl/trovane_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp CTRL_OUT=$(CTRL_BUILD) yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl
	@awk '$$NF ~ /__(df|sdf|edf)/ {n += $$1} END {print "flip-flops: " n}' $(CTRL_BUILD)/trovane_ctrl_stat.txt
	@awk '/^ *sky130_fd_sc_hd__/ {cell = $$1} /^ *\.CLK\(clk\)/ && cell ~ /__df/ {n++} END {print "on the free 400 MHz clock: " n}' $@

ctrl-spice: $(CTRL_SPICE)

$(CTRL_SPICE): $(CTRL_NETLIST) scripts/gen_ctrl_spice.py
	for cell in $$($(or $(PYTHON),python3) scripts/gen_ctrl_spice.py $(CTRL_NETLIST) --list-cells); do \
	    signoff extract $(CTRL_CONFIG) $$cell || exit 1; \
	done
	$(or $(PYTHON),python3) scripts/gen_ctrl_spice.py $(CTRL_NETLIST) --cells build/extracted --out $@

ctrl-reset:
	sh benches/ctrl_reset.sh

ctrl-test:
	$(or $(TEST_PYTHON),/usr/bin/python3) -m pytest -q tests/test_gen_ctrl_spice.py

# Setup, hold and the other timing checks at ss_n40C_1v40 (SLOW), ss_n40C_1v60 and ff_n40C_1v95;
# fails below the bars
sta: $(CTRL_NETLIST) rtl/trovane_ctrl.sdc
	$(or $(PYTHON),python3) scripts/sta_ctrl.py $(CTRL_NETLIST) --logs $(CTRL_BUILD)
