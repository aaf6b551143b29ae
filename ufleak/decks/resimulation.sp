* ufleak state re-simulation $cell $process $vdd V $temp C
.lib "$library" $process
.option $options
.temp $temp
$netlist
$instance
vsupply_vpwr rail_vpwr 0 dc $vdd
vsupply_vpb rail_vpb 0 dc $vdd
vsupply_vgnd rail_vgnd 0 dc 0
vsupply_vnb rail_vnb 0 dc 0
$inputs
$output
btemp echo_temp 0 v=temper
.control
set num_threads=1
$states
.endc
.end
