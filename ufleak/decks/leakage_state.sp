$levels
$hold
op
echo @point $index state $number
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) $pins $currents
destroy all
