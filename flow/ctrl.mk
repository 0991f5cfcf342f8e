# Controller: RTL to kit standard cells, then SPICE netlists for the benches

PYTHON ?= python3
CTRL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY := $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS := $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PORTS := RST_N TEST_EN PATH_SEL1 PATH_SEL0 AUX_EN MON_SEL2 MON_SEL1 MON_SEL0 \
	MIX_OFF AUX_ON TEST_I TEST_I_N TEST_Q TEST_Q_N \
	MON_EN1 MON_EN2 MON_EN3 MON_EN4 MON_EN5 MON_EN6 MON_EN7 \
	MON_EN_N1 MON_EN_N2 MON_EN_N3 MON_EN_N4 MON_EN_N5 MON_EN_N6 MON_EN_N7

# abc hangs under a long TMPDIR
build/rx_ctrl.v: rtl/rx_ctrl.sv flow/ctrl.mk | kit
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/rx_ctrl.yosys.log -p "read_liberty -lib $(CTRL_LIBERTY); read_slang $<; \
		synth -top rx_ctrl -flatten; abc -liberty $(CTRL_LIBERTY); opt_clean -purge; \
		insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; check -assert; \
		write_verilog -noattr -noexpr -nohex -nodec $@"

# The used cells' subcircuits are appended, so a plain ngspice deck needs no
# kit include (signoff moves them into its own cells.spice).
build/rx_ctrl.spice: build/rx_ctrl.v flow/verilog_to_spice.py | kit
	$(PYTHON) flow/verilog_to_spice.py $< $(CTRL_CELLS) --ports "$(CTRL_PORTS)" --cells -o $@

# The same gates as XSPICE digital models, with the Liberty's functions and
# delays, for benches where the controller only holds a mode
build/rx_ctrl_logic.spice: build/rx_ctrl.v flow/logic_view.py flow/verilog_to_spice.py | kit
	$(PYTHON) flow/logic_view.py $< $(CTRL_LIBERTY) --ports "$(CTRL_PORTS)" -o $@
