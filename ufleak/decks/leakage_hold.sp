vhold node_hold 0 dc 0
