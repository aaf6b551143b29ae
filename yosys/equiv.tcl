# Prove NETLIST equal to the design RTL, with the cells' functions read from LIBERTY
yosys read_liberty $::env(LIBERTY)
yosys read_verilog $::env(RTL)
yosys rename $::env(TOP) gold
yosys read_verilog $::env(NETLIST)
yosys rename $::env(TOP) gate
yosys proc
yosys hierarchy -check
yosys flatten gate

# equiv_simple has no SAT model of a tristate buffer, so three-state outputs are left to the simulation
foreach port $::env(THREE_STATE) {
    yosys delete -port gold/$port gate/$port
}
yosys opt_clean -purge

yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys tee -q -o $::env(STATUS) equiv_status
