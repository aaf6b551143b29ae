$inputs
$output
op
echo @state $number
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) $nodes i(vsupply_vpwr) i(vsupply_vpb) i(vsupply_vgnd) i(vsupply_vnb)$tie
destroy all
