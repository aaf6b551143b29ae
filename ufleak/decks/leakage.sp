* ufleak $title $cell $process
.lib "$library" $process
.option $options
.param lscale=1
$netlist
$instance
vvpwr rail_vpwr 0 dc 0
vvpb rail_vpb 0 dc 0
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
$hold
btemp echo_temp 0 v=temper
blength echo_k 0 v={lscale}
.control
set num_threads=1
$points
.endc
.end
