* MUX2 with transmission gates: inverted data, selected by S and its local inverse, one output inverter
* Sizes of the kit mux2_1: 0.42 um inside the cell, 0.65 um and 1 um at the output
.subckt ufl_mux2_tg_1 A0 A1 S VGND VNB VPB VPWR X
X0 a0_inv A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a0_inv A0 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a1_inv A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 a1_inv A1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 s_inv S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 s_inv S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 a0_inv s_inv mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a0_inv S mid VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 a1_inv S mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 a1_inv s_inv mid VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
