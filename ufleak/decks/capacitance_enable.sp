$sides
meas tran q_${pin}_rise integ i(vin_$pin) from=$rise_from to=$rise_to
meas tran high_${pin}_rise max v($output) from=$rise_from to=$rise_to
meas tran low_${pin}_rise min v($output) from=$rise_from to=$rise_to
meas tran q_${pin}_fall integ i(vin_$pin) from=$fall_from to=$fall_to
meas tran high_${pin}_fall max v($output) from=$fall_from to=$fall_to
meas tran low_${pin}_fall min v($output) from=$fall_from to=$fall_to
