option temp=$temp
alter vgate dc=$vgs
alter vdrain dc=$vds
op
echo @op $index
let model_gm = $device[gm]
let model_id = $device[id]
let model_w = $device[w]
let model_l = $device[l]
let model_vth = $device[vth]
print v(echo_temp) v(gate_n) v(drain_n) i(vsource_$fet) model_gm model_id model_w model_l model_vth
$small_signal
