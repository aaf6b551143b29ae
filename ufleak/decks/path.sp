* ufleak path $case $corner
.lib "$library" $process
.option $options
.temp $temp
.param vdd=$vdd ramp=$ramp tedge=$tedge wired=1 $levels
$subcircuits
$instances
$wires
vvpwr rail_vpwr 0 dc {vdd}
vvpb rail_vpb 0 dc {vdd}
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
vtie_hi tie_hi 0 dc {vdd}
vtie_lo tie_lo 0 dc 0
vhold hold_on 0 pwl(0 1 {tedge*0.5} 1 {tedge*0.75} 0)
$sources
$loads
bwired echo_wired 0 v={wired}
btemp echo_temp 0 v=temper
.control
set num_threads=1
$runs
.endc
.end
