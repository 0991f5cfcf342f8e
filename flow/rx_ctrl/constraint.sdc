# Virtual clock for the static pins of rx_ctrl
current_design rx_ctrl

# The pins are static, so no clock reaches the block. A virtual clock with
# input and output delays on every pin gives each path an endpoint to time.
set clk_period 10.0
set io_delay 2.0
create_clock -name virtual_clock -period $clk_period

set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]

# TEST_I and TEST_Q drive two 30 um switch gates and 20 fF of wire, about
# 0.12 pF, the largest load of any output. Every output gets 0.15 pF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.15 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
