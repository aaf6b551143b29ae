alterparam ramp=$ramp
alterparam load=$load
alterparam start=$start
$levels
reset
echo @point $index edge $edge
op
let first_vpwr = i(vvpwr)
let first_vpb = i(vvpb)
let first_input = v($input)
print first_vpwr first_vpb first_input
tran $step $stop 0 $step
meas tran echo_ramp find v(echo_ramp) at=0
meas tran echo_load find v(echo_load) at=0
meas tran echo_temp find v(echo_temp) at=0
$echoes
$measures
print $names
alterparam start=$final
reset
op
let last_vpwr = i(vvpwr)
let last_vpb = i(vvpb)
let last_input = v($input)
print last_vpwr last_vpb last_input
destroy all
