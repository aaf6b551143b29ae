* ufleak output capacitance ac $cell $corner
.lib "$library" $process
.option $options
.temp $temp
$netlist
$instance
vvpwr rail_vpwr 0 dc $vdd
vvpb rail_vpb 0 dc $vdd
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
btemp echo_temp 0 v=temper
.control
set num_threads=1
$biases
.endc
.end
