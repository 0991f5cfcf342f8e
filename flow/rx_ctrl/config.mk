# rx_ctrl through the stock ORFS flow for ihp-sg13g2

CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/../..)

export DESIGN_NAME = rx_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CTRL_ROOT)/rtl/rx_ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The kit's power grid needs a core of about 55 um for its TopMetal1 straps,
# far more than the cells need, and its rings need 17.5 um around the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6

# ihp-sg13g2 settings. The block has no clock net, so the tree settings only
# keep the kit's limits should one appear.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW)/fill.tcl
