* ufleak rough $cell $corner
.lib "$library" $process
.option $options
.temp $temp
.param vdd=$vdd ramp=$ramp tedge=$tedge load=$load other=0 hold=0 engage=0 resistor=$resistor $levels
$netlist
$instance
vvpwr rail_vpwr 0 dc {vdd}
vvpb rail_vpb 0 dc {vdd}
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
vrelease release_on 0 pwl(0 {hold} {tedge*0.5} {hold} {tedge*0.75} 0)
vswitch switch_on 0 pwl(0 0 {tedge} 0 {tedge+1e-12} {engage})
$output
.control
set num_threads=1
$runs
.endc
.end
