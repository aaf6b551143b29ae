alterparam wired=$wired
$levels
reset
echo @run $index wired $wired
tran $step $stop 0 $step
meas tran echo_wired find v(echo_wired) at=0
meas tran echo_temp find v(echo_temp) at=0
$echoes
$measures
print $names
