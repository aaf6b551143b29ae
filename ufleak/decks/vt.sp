* ufleak $title $process
.lib "$library" $process
.option $options
$devices
vgate gate_n 0 dc 0 ac 1
egate gate_p 0 gate_n 0 -1
vdrain drain_n 0 dc 0
edrain drain_p 0 drain_n 0 -1
btemp echo_temp 0 v=temper
.control
set num_threads=1
set width=$width
set height=1000000
$analyses
.endc
.end
