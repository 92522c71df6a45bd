# controller: d_cosim library, logic checks, netlist and flow

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/jamrect_ctrl_cosim.so
CTRL_SOURCES := rtl/jamrect_ctrl_cosim.v rtl/jamrect_ctrl.sv
CTRL_NETLIST := build/ctrl/jamrect_ctrl.spice

.PHONY: rtl logic-bench reset-test ctrl-netlist flow

rtl: $(COSIM_LIB)

# vlnggen leaves its object folder in the working directory and refuses to
# run beside a stale inputs.h, so it runs in a fresh folder.
$(COSIM_LIB): $(CTRL_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module jamrect_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(CTRL_SOURCES))
	test -f $@

logic-bench:
	scripts/icarus_test.sh jamrect_ctrl_tb failures

reset-test:
	scripts/icarus_test.sh jamrect_ctrl_reset_tb unknown_outputs

# stdcell subcircuit of the controller for the overhead bench
ctrl-netlist: $(CTRL_NETLIST)

$(CTRL_NETLIST): rtl/jamrect_ctrl.sv scripts/ctrl_netlist.py
	scripts/ctrl_netlist.py --out $@

flow:
	scripts/flow.sh
