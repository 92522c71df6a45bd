# rect_core layout: kit device cells from KLayout, then the gdstk placement

LAYOUT_DIR := build/layout
DEVICE_GDS := $(LAYOUT_DIR)/devices/diode.gds
CORE_GDS := $(LAYOUT_DIR)/rect_core.gds

.PHONY: layout layout-plot core-netlist

layout: $(CORE_GDS)

$(DEVICE_GDS): layout/devices.py
	mkdir -p $(LAYOUT_DIR)/devices
	DEVICE_DIR=$(LAYOUT_DIR)/devices KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r layout/devices.py

$(CORE_GDS): layout/rect_core.py $(DEVICE_GDS) | venv
	$(PYTHON) layout/rect_core.py --devices $(LAYOUT_DIR)/devices --out $@

layout-plot: $(CORE_GDS)
	$(PYTHON) layout/plot.py $(CORE_GDS) doc/img/rect_core.png

test: core-netlist

# Magic's extraction, then the netlist that sign-off simulates
MAGIC_NETLIST := $(LAYOUT_DIR)/magic/rect_core.spice
CORE_NETLIST := $(LAYOUT_DIR)/rect_core.spice

core-netlist: $(CORE_NETLIST)

$(MAGIC_NETLIST): $(CORE_GDS) cells/rect_core.sp cells/section.sp
	signoff extract signoff/rect_core.toml rect_core --to $(LAYOUT_DIR)/magic -D own=

$(CORE_NETLIST): $(MAGIC_NETLIST) layout/core_netlist.py
	$(PYTHON) layout/core_netlist.py $(MAGIC_NETLIST) $(LAYOUT_DIR)/rect_core.wells.json --out $@
