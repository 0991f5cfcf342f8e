# Drawn receiver core

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_SCHEMATICS := ip/rx_core.spice ip/rx_mixer.spice ip/rx_if1.spice ip/rx_if2.spice

build/rx_core.gds: layout/rx_core.py $(CORE_SCHEMATICS) layout/layout.mk
	mkdir -p build
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/rx_core.py

.PHONY: plot
plot: doc/rx_core.png

doc/rx_core.png: build/rx_core.gds layout/plot_core.py
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/plot_core.py

# Magic's extraction writes a device a finger. The core's own configuration
# judges that netlist as it is, and the receiver's benches take it merged back
# into the schematic's units, with every capacitor kept.
# The configuration names the merged netlist as its extracted one, which does
# not exist before this step, so we extract through a copy without that key.
build/extracted/rx_core.spice: build/rx_core.gds signoff/rx_core.toml
	grep -v '^extracted *=' signoff/rx_core.toml > build/rx_core_extract.toml
	signoff extract build/rx_core_extract.toml rx_core --out build/signoff/rx_core_extract

build/rx_core_units.spice: build/extracted/rx_core.spice flow/merge_fingers.py $(CORE_SCHEMATICS)
	$(PYTHON) flow/merge_fingers.py $< $@ rx_core $(CORE_SCHEMATICS)
