###############################################################################
# Created by write_sdc
###############################################################################
current_design block
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name vclk -period 20.000000000 
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -add_delay [get_ports {a}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -add_delay [get_ports {hi}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -add_delay [get_ports {lo}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -add_delay [get_ports {y}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.005000000 [get_ports {hi}]
set_load -pin_load 0.005000000 [get_ports {lo}]
set_load -pin_load 0.005000000 [get_ports {y}]
set_input_transition 0.040000003 [get_ports {a}]
set_timing_derate -early 0.949999988
set_timing_derate -late 1.049999952
###############################################################################
# Design Rules
###############################################################################
set_max_transition 0.500000000 [current_design]
set_max_capacitance 0.050000001 [current_design]
set_max_fanout 8.000000000 [current_design]
