* ufleak leakage design sky130_fd_sc_hd__nand3_1 ss
.lib "LIBRARY" ss
.option gmin=1e-18 abstol=1e-16
* Newton may take 400 iterations in an op, four times the default, because each op starts from
* the last state's solution. A trial of the design and validation sessions of nand3_1, o22ai_1
* and ufl_ebuf_1 at tt, ss and ff fell back to gmin stepping, which is refused, in 7 of 18 at the
* default and in none at 400.
.option itl1=400
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand3_1__k1p0667 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=160005u
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=160005u
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=160005u
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=160005u
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=160005u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=160005u
.ends
vvpwr rail_vpwr 0 dc 0
vvpb rail_vpb 0 dc 0
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
vin_a pin_a 0 dc 0
vin_b pin_b 0 dc 0
vin_c pin_c 0 dc 0
* copy 0, each drawn length times 1
xcopy0 pin_a pin_b pin_c copy0_vgnd copy0_vnb copy0_vpb copy0_vpwr copy0_y sky130_fd_sc_hd__nand3_1
vvpwr_0 copy0_vpwr rail_vpwr dc 0
vvpb_0 copy0_vpb rail_vpb dc 0
vvgnd_0 copy0_vgnd rail_vgnd dc 0
vvnb_0 copy0_vnb rail_vnb dc 0
* copy 1, each drawn length times 1.0667
xcopy1 pin_a pin_b pin_c copy1_vgnd copy1_vnb copy1_vpb copy1_vpwr copy1_y sky130_fd_sc_hd__nand3_1__k1p0667
vvpwr_1 copy1_vpwr rail_vpwr dc 0
vvpb_1 copy1_vpb rail_vpb dc 0
vvgnd_1 copy1_vgnd rail_vgnd dc 0
vvnb_1 copy1_vnb rail_vnb dc 0
btemp echo_temp 0 v=temper
.control
set num_threads=1
option temp=25
alter vvpwr dc=1.8
alter vvpb dc=1.8
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 0 state 0
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=1.8
op
echo @point 0 state 1
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=1.8
alter vin_c dc=0
op
echo @point 0 state 2
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=1.8
alter vin_c dc=1.8
op
echo @point 0 state 3
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.8
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 0 state 4
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.8
alter vin_b dc=0
alter vin_c dc=1.8
op
echo @point 0 state 5
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.8
alter vin_b dc=1.8
alter vin_c dc=0
op
echo @point 0 state 6
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.8
alter vin_b dc=1.8
alter vin_c dc=1.8
op
echo @point 0 state 7
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
option temp=100
alter vvpwr dc=1.6
alter vvpb dc=1.6
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 1 state 0
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=0
alter vin_c dc=1.6
op
echo @point 1 state 1
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=1.6
alter vin_c dc=0
op
echo @point 1 state 2
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=0
alter vin_b dc=1.6
alter vin_c dc=1.6
op
echo @point 1 state 3
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.6
alter vin_b dc=0
alter vin_c dc=0
op
echo @point 1 state 4
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.6
alter vin_b dc=0
alter vin_c dc=1.6
op
echo @point 1 state 5
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.6
alter vin_b dc=1.6
alter vin_c dc=0
op
echo @point 1 state 6
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
alter vin_a dc=1.6
alter vin_b dc=1.6
alter vin_c dc=1.6
op
echo @point 1 state 7
print v(echo_temp) v(rail_vpwr) v(rail_vpb) v(rail_vgnd) v(rail_vnb) v(pin_a) v(pin_b) v(pin_c) i(vvpwr_0) i(vvpb_0) i(vvgnd_0) i(vvnb_0) i(vvpwr_1) i(vvpb_1) i(vvgnd_1) i(vvnb_1)
destroy all
.endc
.end
