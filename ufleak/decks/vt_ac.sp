* the terminal transconductance, with the model's source and drain resistances in the path
ac lin 1 1 1
let terminal_gm = mag(i(vsource_$fet))
print terminal_gm
