* copy $index, each drawn length times $k
$instance
vvpwr_$index copy${index}_vpwr rail_vpwr dc 0
vvpb_$index copy${index}_vpb rail_vpb dc 0
vvgnd_$index copy${index}_vgnd rail_vgnd dc 0
vvnb_$index copy${index}_vnb rail_vnb dc 0
