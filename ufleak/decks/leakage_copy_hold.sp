* rhold is 1 ohm while the output is held and 1e20 ohm (1e-20 S, below gmin) while it is free
rhold_$index $output node_hold_$index 1e20
vhold_$index node_hold_$index node_hold dc 0
