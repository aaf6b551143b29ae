$levels
$hold
op
echo @point $index state $number
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) $pins i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)$probes
