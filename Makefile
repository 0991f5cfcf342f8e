# festoon-rx build and test

CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all sim test pytest signoff datasheet clean logic flow kit

all: build/rx_ctrl.spice build/rx_ctrl_logic.spice build/rx_core.gds build/rx_core_units.spice \
	build/model/rx_mixer_va.osdi build/model/rx_ifamp_va.osdi

include flow/ctrl.mk
include layout/layout.mk
include model/model.mk
include bench/linearity.mk

# Every build and bench reads the kit, and a wrong PDK_ROOT otherwise stops
# deep inside Yosys or Magic.
KIT := $(PDK_ROOT)/ihp-sg13g2
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(KIT)/libs.tech/ngspice/models" -a -d "$(KIT)/libs.ref/sg13g2_stdcell/lib" || \
	  { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit: $(KIT)/libs.tech/ngspice/models or $(KIT)/libs.ref/sg13g2_stdcell/lib is missing"; exit 1; }

sim: all | kit
	signoff sim signoff/festoon_rx.toml main --corner tt

# controller benches by hand, in build/logic and build/flow
logic:
	tb/logic.sh

flow:
	$(PYTHON) flow/ctrl_flow.py

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, at once, each into its own log. The core's
# run is mostly one long faulted simulation, so it overlaps the receiver's.
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; \
	    echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# datasheet curves and results table from a sign-off run's records
RUN ?= build/signoff/festoon_rx
RUN_NAME ?=
DATASHEET_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))

datasheet:
	$(DATASHEET_PYTHON) doc/datasheet.py $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build
