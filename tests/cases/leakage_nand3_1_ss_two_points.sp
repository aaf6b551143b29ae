* ufleak leakage design sky130_fd_sc_hd__nand3_1 ss
.lib "LIBRARY" ss
.option gmin=1e-18 abstol=1e-16
.param lscale=1
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={150000u*lscale}
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l={150000u*lscale}
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l={150000u*lscale}
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l={150000u*lscale}
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={150000u*lscale}
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={150000u*lscale}
.ends
xdut pin_a pin_b pin_c rail_vgnd rail_vnb rail_vpb rail_vpwr pin_y sky130_fd_sc_hd__nand3_1
vvpwr rail_vpwr 0 dc 0
vvpb rail_vpb 0 dc 0
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
vin_a pin_a 0 dc 0
vin_b pin_b 0 dc 0
vin_c pin_c 0 dc 0
btemp echo_temp 0 v=temper
blength echo_k 0 v={lscale}
.control
set num_threads=1
alterparam lscale=1
reset
option temp=25
alter vvpwr dc=1.8
alter vvpb dc=1.8
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 0 state 0
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=1.8
op
echo @point 0 state 1
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=1.8
alter vin_c dc=0
op
echo @point 0 state 2
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=1.8
alter vin_c dc=1.8
op
echo @point 0 state 3
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.8
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 0 state 4
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.8
alter vin_b dc=0
alter vin_c dc=1.8
op
echo @point 0 state 5
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.8
alter vin_b dc=1.8
alter vin_c dc=0
op
echo @point 0 state 6
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.8
alter vin_b dc=1.8
alter vin_c dc=1.8
op
echo @point 0 state 7
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alterparam lscale=1.05
reset
option temp=100
alter vvpwr dc=1.6
alter vvpb dc=1.6
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 1 state 0
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=1.6
op
echo @point 1 state 1
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=1.6
alter vin_c dc=0
op
echo @point 1 state 2
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=0
alter vin_b dc=1.6
alter vin_c dc=1.6
op
echo @point 1 state 3
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.6
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 1 state 4
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.6
alter vin_b dc=0
alter vin_c dc=1.6
op
echo @point 1 state 5
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.6
alter vin_b dc=1.6
alter vin_c dc=0
op
echo @point 1 state 6
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter vin_a dc=1.6
alter vin_b dc=1.6
alter vin_c dc=1.6
op
echo @point 1 state 7
print v(echo_temp) v(echo_k) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
.endc
.end
