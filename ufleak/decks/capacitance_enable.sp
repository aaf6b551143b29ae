$sides
meas tran q_${pin}_$edge integ i(vin_$pin) from=$from to=$to
meas tran high_${pin}_$edge max v($output) from=$from to=$to
meas tran low_${pin}_$edge min v($output) from=$from to=$to
