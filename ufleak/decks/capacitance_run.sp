$levels
reset
echo @run $index
tran $step $stop 0 $step
$measures
