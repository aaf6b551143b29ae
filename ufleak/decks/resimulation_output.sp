* the output is tied through rtie to vtie: 1 ohm while held, 1e20 ohm (below gmin) while free
rtie $output node_tie 1e20
vtie node_tie 0 dc 0
