* ufleak capacitance sky130_fd_sc_hd__nand3_1 tt_025C_1v80
.lib "sky130.lib.spice" tt
.option gmin=1e-18 abstol=1e-16
.temp 25
.param vdd=1.8 lead=1e-09 ramp=1.66666667e-10 from_a=0 from_b=1 from_c=1 to_a=1 to_b=1 to_c=1
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
xdut pin_a pin_b pin_c rail_vgnd rail_vnb rail_vpb rail_vpwr pin_y sky130_fd_sc_hd__nand3_1
vvpwr rail_vpwr 0 dc 1.8
vvpb rail_vpb 0 dc 1.8
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
vin_a pin_a 0 pwl(0 {from_a*vdd} {lead} {from_a*vdd} {lead+ramp} {to_a*vdd})
vin_b pin_b 0 pwl(0 {from_b*vdd} {lead} {from_b*vdd} {lead+ramp} {to_b*vdd})
vin_c pin_c 0 pwl(0 {from_c*vdd} {lead} {from_c*vdd} {lead+ramp} {to_c*vdd})
cload pin_y 0 5e-15
btemp echo_temp 0 v=temper
.control
set num_threads=1
alterparam from_a=0
alterparam from_b=1
alterparam from_c=1
alterparam to_a=1
alterparam to_b=1
alterparam to_c=1
reset
echo @run 0
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_a_rise_b find v(pin_b) at=0
meas tran side_a_rise_c find v(pin_c) at=0
meas tran start_a_rise find v(pin_a) at=0
meas tran q_a_rise integ i(vin_a) from=1e-09 to=3.16666667e-09
meas tran t_a_rise when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
alterparam from_a=1
alterparam from_b=1
alterparam from_c=1
alterparam to_a=0
alterparam to_b=1
alterparam to_c=1
reset
echo @run 1
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_a_fall_b find v(pin_b) at=0
meas tran side_a_fall_c find v(pin_c) at=0
meas tran start_a_fall find v(pin_a) at=0
meas tran q_a_fall integ i(vin_a) from=1e-09 to=3.16666667e-09
meas tran t_a_fall when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
alterparam from_a=1
alterparam from_b=0
alterparam from_c=1
alterparam to_a=1
alterparam to_b=1
alterparam to_c=1
reset
echo @run 2
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_b_rise_a find v(pin_a) at=0
meas tran side_b_rise_c find v(pin_c) at=0
meas tran start_b_rise find v(pin_b) at=0
meas tran q_b_rise integ i(vin_b) from=1e-09 to=3.16666667e-09
meas tran t_b_rise when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
alterparam from_a=1
alterparam from_b=1
alterparam from_c=1
alterparam to_a=1
alterparam to_b=0
alterparam to_c=1
reset
echo @run 3
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_b_fall_a find v(pin_a) at=0
meas tran side_b_fall_c find v(pin_c) at=0
meas tran start_b_fall find v(pin_b) at=0
meas tran q_b_fall integ i(vin_b) from=1e-09 to=3.16666667e-09
meas tran t_b_fall when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
alterparam from_a=1
alterparam from_b=1
alterparam from_c=0
alterparam to_a=1
alterparam to_b=1
alterparam to_c=1
reset
echo @run 4
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_c_rise_a find v(pin_a) at=0
meas tran side_c_rise_b find v(pin_b) at=0
meas tran start_c_rise find v(pin_c) at=0
meas tran q_c_rise integ i(vin_c) from=1e-09 to=3.16666667e-09
meas tran t_c_rise when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
alterparam from_a=1
alterparam from_b=1
alterparam from_c=1
alterparam to_a=1
alterparam to_b=1
alterparam to_c=0
reset
echo @run 5
tran 3.33333333e-12 4.16666667e-09 0 3.33333333e-12
meas tran side_c_fall_a find v(pin_a) at=0
meas tran side_c_fall_b find v(pin_b) at=0
meas tran start_c_fall find v(pin_c) at=0
meas tran q_c_fall integ i(vin_c) from=1e-09 to=3.16666667e-09
meas tran t_c_fall when v(pin_y)=0.9 cross=1 from=1e-09 to=3.16666667e-09
meas tran echo_temp find v(echo_temp) at=0
meas tran vpwr find v(rail_vpwr) at=0
meas tran vpb find v(rail_vpb) at=0
meas tran vgnd find v(rail_vgnd) at=0
meas tran vnb find v(rail_vnb) at=0
.endc
.end
