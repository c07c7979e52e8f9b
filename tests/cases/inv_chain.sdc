# Virtual clock; 40 ps input slew, 5 fF output load.
create_clock -name vclk -period 1.0
set_input_delay 0.0 -clock vclk [get_ports in]
set_output_delay 0.0 -clock vclk [get_ports out]
set_input_transition 0.04 [get_ports in]
set_load 0.005 [get_ports out]
