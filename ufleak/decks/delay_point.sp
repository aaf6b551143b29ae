alterparam ramp=$ramp
alterparam load=$load
alterparam start=$start
$levels
reset
echo @point $index edge $edge
tran $step $stop 0 $step
meas tran echo_ramp find v(echo_ramp) at=0
meas tran echo_load find v(echo_load) at=0
meas tran echo_temp find v(echo_temp) at=0
$echoes
$measures
print $names
