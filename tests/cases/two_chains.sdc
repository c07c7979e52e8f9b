# Virtual clock; 40 ps input slew, 5 fF output load, on every port.
create_clock -name vclk -period 1.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.04 [all_inputs]
set_load 0.005 [all_outputs]
