# Map the design RTL onto the cells of LIBERTY through the internal gates of TECHMAP
yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(RTL)
yosys hierarchy -check -top $::env(TOP)
yosys proc

# synth turns a z output into plain logic with no message, so tribuf must run first
yosys tribuf
yosys synth -top $::env(TOP) -noabc
yosys abc -g $::env(GATES)
yosys techmap -map $::env(TECHMAP)
yosys opt_clean
yosys check -assert

yosys write_verilog -noattr -noexpr $::env(NETLIST)
yosys write_json $::env(NETLIST_JSON)
