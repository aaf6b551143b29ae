alter vin_$pin dc=$bias
op
echo @bias $index
print v(echo_temp) v(pin_$pin) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb)$sides
ac lin 1 $frequency $frequency
let capacitance = -imag(i(vin_$pin))/(2*pi*$frequency)
print capacitance
