###############################################################################
# Created by write_sdc
###############################################################################
current_design hold
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name vclk -period 10.000000000 
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a0}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a0}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a1}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a1}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a2}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a2}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a3}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a3}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a4}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a4}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a5}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a5}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a6}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a6}]
set_input_delay 0.049999997 -clock [get_clocks {vclk}] -min -add_delay [get_ports {a7}]
set_input_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {a7}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {hi}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {hi}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {lo}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {lo}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y0}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y0}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y1}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y1}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y2}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y2}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y3}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y3}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y4}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y4}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y5}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y5}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y6}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y6}]
set_output_delay -0.350000024 -clock [get_clocks {vclk}] -min -add_delay [get_ports {y7}]
set_output_delay 0.500000000 -clock [get_clocks {vclk}] -max -add_delay [get_ports {y7}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.005000000 [get_ports {hi}]
set_load -pin_load 0.005000000 [get_ports {lo}]
set_load -pin_load 0.005000000 [get_ports {y0}]
set_load -pin_load 0.005000000 [get_ports {y1}]
set_load -pin_load 0.005000000 [get_ports {y2}]
set_load -pin_load 0.005000000 [get_ports {y3}]
set_load -pin_load 0.005000000 [get_ports {y4}]
set_load -pin_load 0.005000000 [get_ports {y5}]
set_load -pin_load 0.005000000 [get_ports {y6}]
set_load -pin_load 0.005000000 [get_ports {y7}]
set_input_transition 0.040000003 [get_ports {a0}]
set_input_transition 0.040000003 [get_ports {a1}]
set_input_transition 0.040000003 [get_ports {a2}]
set_input_transition 0.040000003 [get_ports {a3}]
set_input_transition 0.040000003 [get_ports {a4}]
set_input_transition 0.040000003 [get_ports {a5}]
set_input_transition 0.040000003 [get_ports {a6}]
set_input_transition 0.040000003 [get_ports {a7}]
set_timing_derate -early 0.949999988
set_timing_derate -late 1.049999952
###############################################################################
# Design Rules
###############################################################################
set_max_transition 0.500000000 [current_design]
set_max_capacitance 0.050000001 [current_design]
set_max_fanout 8.000000000 [current_design]
