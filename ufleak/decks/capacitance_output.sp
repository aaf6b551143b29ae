$sides
meas tran q_${pin}_${state}_rise integ i(voutput_$pin) from=$rise_from to=$rise_to
meas tran q_${pin}_${state}_fall integ i(voutput_$pin) from=$fall_from to=$fall_to
