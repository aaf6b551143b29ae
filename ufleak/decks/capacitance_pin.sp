$sides
meas tran q_${pin}_rise integ i(vin_$pin) from=$rise_from to=$rise_to
meas tran t_${pin}_rise when v($output)=$half cross=1 from=$rise_from to=$rise_to
meas tran q_${pin}_fall integ i(vin_$pin) from=$fall_from to=$fall_to
meas tran t_${pin}_fall when v($output)=$half cross=1 from=$fall_from to=$fall_to
