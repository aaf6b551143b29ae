* ufleak delay $cell $corner $pin
.lib "$library" $process
.option $options
.temp $temp
.param vdd=$vdd ramp=$ramp load=$load tedge=$tedge start=0 $levels
$netlist
$instance
vvpwr rail_vpwr 0 dc {vdd}
vvpb rail_vpb 0 dc {vdd}
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
cload $output 0 {load}
bramp echo_ramp 0 v={ramp}
bload echo_load 0 v={load}
btemp echo_temp 0 v=temper
.control
set num_threads=1
$points
.endc
.end
