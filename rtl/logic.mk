# cesint_ctrl build

LOGIC_DIR := $(BUILD)/logic
LOGIC_RTL := rtl/cesint_ctrl.sv
LOGIC_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: $(LOGIC_DIR)/cesint_ctrl.vvp $(LOGIC_DIR)/cesint_ctrl_gates.spice

# Icarus image for d_cosim
$(LOGIC_DIR)/cesint_ctrl.vvp: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	@echo "iverilog cesint_ctrl"
	@iverilog -g2012 -Wall -o $@ $(LOGIC_RTL)

# synthesis to sky130_fd_sc_hd
$(LOGIC_DIR)/cesint_ctrl_gates.json: $(LOGIC_RTL) synth/cesint_ctrl.tcl $(LOGIC_LIB)
	@mkdir -p $(LOGIC_DIR)
	@echo "yosys cesint_ctrl"
	@TMPDIR=/tmp LOGIC_OUT=$(LOGIC_DIR) yosys -q -c synth/cesint_ctrl.tcl -l $(LOGIC_DIR)/synth.log >/dev/null
	@grep -m1 -E '^ +[0-9]+ +[0-9.]+ +cells$$' $(LOGIC_DIR)/cesint_ctrl_stat.txt | awk '{print "cells " $$1 ", area " $$2 " um2"}'

# gate netlist as SPICE
$(LOGIC_DIR)/cesint_ctrl_gates.spice: $(LOGIC_DIR)/cesint_ctrl_gates.json scripts/gates_spice.py $(LOGIC_KIT)
	@python3 scripts/gates_spice.py $< --top cesint_ctrl --kit $(LOGIC_KIT) -o $@
