# Drawn receiver core

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_SCHEMATICS := ip/rx_core.spice ip/rx_mixer.spice ip/rx_if1.spice ip/rx_if2.spice

build/rx_core.gds: layout/rx_core.py $(CORE_SCHEMATICS) layout/layout.mk | kit
	mkdir -p build
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/rx_core.py

.PHONY: plot
plot: doc/rx_core.png

doc/rx_core.png: build/rx_core.gds layout/plot_core.py
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/plot_core.py

# Magic's extraction writes a device a finger. The core's own configuration
# judges that netlist as it is, and the receiver's benches take it merged back
# into the schematic's units, with every capacitor kept.
# The core's configuration simulates the merged netlist ($$units), so the
# extraction blanks that entry to get Magic's own netlist.
build/extracted/rx_core.spice: build/rx_core.gds signoff/rx_core.toml | kit
	signoff extract -D units= signoff/rx_core.toml rx_core

build/rx_core_units.spice: build/extracted/rx_core.spice flow/merge_fingers.py $(CORE_SCHEMATICS)
	$(PYTHON) flow/merge_fingers.py $< $@ rx_core $(CORE_SCHEMATICS)
