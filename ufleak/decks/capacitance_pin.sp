$sides
meas tran q_${pin}_$edge integ i(vin_$pin) from=$from to=$to
meas tran t_${pin}_$edge when v($output)=$half cross=1 from=$from to=$to
