create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports s]
set_input_delay 0 -clock vclk [get_ports te]
set_output_delay 0 -clock vclk [get_ports out_p]
set_output_delay 0 -clock vclk [get_ports out_n]
set_input_transition 0.05 [get_ports s]
set_input_transition 0.05 [get_ports te]
set_load 0.005 [get_ports out_p]
set_load 0.005 [get_ports out_n]
