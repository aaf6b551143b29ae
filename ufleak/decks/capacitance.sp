* ufleak capacitance $cell $corner
.lib "$library" $process
.option $options
.temp $temp
.param vdd=$vdd lead=$lead ramp=$ramp $params
$netlist
$instance
vvpwr rail_vpwr 0 dc $vdd
vvpb rail_vpb 0 dc $vdd
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
cload $output 0 $load
btemp echo_temp 0 v=temper
.control
set num_threads=1
$runs
meas tran echo_temp find v(echo_temp) at=0
meas tran vpwr find v(rail_vpwr) at=0
meas tran vpb find v(rail_vpb) at=0
meas tran vgnd find v(rail_vgnd) at=0
meas tran vnb find v(rail_vnb) at=0
.endc
.end
