* rhold is 1 ohm while the output is held and 1e20 ohm (1e-20 S, below gmin) while it is free
rhold $output node_hold 1e20
vhold node_hold 0 dc 0
