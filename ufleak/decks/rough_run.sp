alterparam ramp=$ramp
alterparam load=$load
alterparam other=$other
alterparam hold=$hold
alterparam engage=$engage
$levels
reset
echo @run $index
$first
tran $step $stop 0 $step
meas tran at_start find v($moving) at=0
$measures
print at_start $names
$last
destroy all
