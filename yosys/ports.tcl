# Ports of the design RTL, with its three-state buffers made, written as JSON to PORTS_JSON
yosys read_verilog $::env(RTL)
yosys hierarchy -check -top $::env(TOP)
yosys proc
yosys tribuf
yosys write_json $::env(PORTS_JSON)
