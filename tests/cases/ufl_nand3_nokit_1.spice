* NAND3 whose last pull-down names a model the kit does not define
.subckt ufl_nand3_nokit_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8
+ w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X3 Y A mid_a VNB sky130_fd_pr__nfet_01v8
* sizes as the kit nand3_1
+ w=650000u l=150000u
X4 mid_a B mid_b VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 mid_b C VGND VNB sky130_fd_pr__nfet_nokit
+ w=650000u
+ l=150000u
.ends
