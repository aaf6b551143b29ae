* Three-state buffer, enable high: the kit ebufn_1 topology and sizes with the enable inverted at the input
* TE drives the NMOS enable device directly and the PMOS enable device through te_inv
.subckt ufl_ebuf_1 A TE VGND VNB VPB VPWR Z
X0 a_inv A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 a_inv A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 te_inv TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X3 te_inv TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VPWR te_inv pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 pull_up a_inv Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 VGND TE pull_down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 pull_down a_inv Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
