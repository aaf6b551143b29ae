# Time NETLIST with LIBERTY and report its longest path from an input to an output
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)

set_cmd_units -time ns -capacitance pF
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $env(INPUT_TRANSITION) [all_inputs]
set_load $env(OUTPUT_LOAD) [all_outputs]

check_setup -verbose
report_checks -path_delay max -digits 4
