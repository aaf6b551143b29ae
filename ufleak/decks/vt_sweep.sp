option temp=$temp
alter vdrain dc=$vds
dc vgate $start $vdd $step
echo @sweep $index
print v(echo_temp) v(drain_n) $currents
