* ufleak capacitance sky130_fd_sc_hd__nand3_1 tt_025C_1v80
.lib "sky130.lib.spice" tt
.option gmin=1e-18 abstol=1e-16
.temp 25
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
vin_a pin_a 0 pwl(0 0 2.16666667e-09 0 2.33333333e-09 1.8 4.33333333e-09 1.8 4.5e-09 0 6.5e-09 0 6.66666667e-09 1.8)
vin_b pin_b 0 pwl(0 1.8 6.5e-09 1.8 6.66666667e-09 0 8.66666667e-09 0 8.83333333e-09 1.8 1.08333333e-08 1.8 1.1e-08 0 1.3e-08 0 1.31666667e-08 1.8)
vin_c pin_c 0 pwl(0 1.8 1.3e-08 1.8 1.31666667e-08 0 1.51666667e-08 0 1.53333333e-08 1.8 1.73333333e-08 1.8 1.75e-08 0)
cload pin_y 0 5e-15
btemp echo_temp 0 v=temper
.control
set num_threads=1
tran 3.33333333e-12 1.96666667e-08 0 3.33333333e-12
meas tran echo_temp find v(echo_temp) at=0
meas tran vpwr find v(rail_vpwr) at=0
meas tran vpb find v(rail_vpb) at=0
meas tran vgnd find v(rail_vgnd) at=0
meas tran vnb find v(rail_vnb) at=0
meas tran side_a_b find v(pin_b) at=2.16666667e-09
meas tran side_a_c find v(pin_c) at=2.16666667e-09
meas tran q_a_rise integ i(vin_a) from=2.16666667e-09 to=4.33333333e-09
meas tran t_a_rise when v(pin_y)=0.9 cross=1 from=2.16666667e-09 to=4.33333333e-09
meas tran q_a_fall integ i(vin_a) from=4.33333333e-09 to=6.5e-09
meas tran t_a_fall when v(pin_y)=0.9 cross=1 from=4.33333333e-09 to=6.5e-09
meas tran side_b_a find v(pin_a) at=8.66666667e-09
meas tran side_b_c find v(pin_c) at=8.66666667e-09
meas tran q_b_rise integ i(vin_b) from=8.66666667e-09 to=1.08333333e-08
meas tran t_b_rise when v(pin_y)=0.9 cross=1 from=8.66666667e-09 to=1.08333333e-08
meas tran q_b_fall integ i(vin_b) from=1.08333333e-08 to=1.3e-08
meas tran t_b_fall when v(pin_y)=0.9 cross=1 from=1.08333333e-08 to=1.3e-08
meas tran side_c_a find v(pin_a) at=1.51666667e-08
meas tran side_c_b find v(pin_b) at=1.51666667e-08
meas tran q_c_rise integ i(vin_c) from=1.51666667e-08 to=1.73333333e-08
meas tran t_c_rise when v(pin_y)=0.9 cross=1 from=1.51666667e-08 to=1.73333333e-08
meas tran q_c_fall integ i(vin_c) from=1.73333333e-08 to=1.95e-08
meas tran t_c_fall when v(pin_y)=0.9 cross=1 from=1.73333333e-08 to=1.95e-08
.endc
.end
