current_design allstow_ctrl

# CLOCKS
create_clock -name clk_ref -period 7.5 [get_ports clk_ref]

# The divided clock is counted during the band search, when it can run at the
# fastest ring over 4 (2.7 GHz / 4), and the divider free-runs at the same rate.
create_clock -name div_clk -period 1.48 [get_ports div_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The divided count crosses in Gray code through two flip-flops, and the only
# path back is the asynchronous reset, released while the divider is held.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# clk_ref, div_clk and late come from kit buffers in allstow_pll, the register
# bus and the resets from the PHY's reference-clock logic.
set data_inputs [get_ports {rst_n sleep reg_addr[*] reg_wdata[*] reg_we late}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk_ref]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {div_clk late}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n sleep reg_addr[*] reg_wdata[*] reg_we}]

set_input_delay -clock clk_ref -max 2.25 $data_inputs
set_input_delay -clock clk_ref -min 0.20 $data_inputs

# OUTPUTS
# Every output drives a kit buffer at the analog top, 10 fF with its wire.
set_load 0.010 [all_outputs]
set_output_delay -clock clk_ref -max 2.25 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
