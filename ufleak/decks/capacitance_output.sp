$sides
meas tran q_${pin}_${state}_$edge integ i(voutput_$pin) from=$from to=$to
