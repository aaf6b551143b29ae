// Six-stage chain through every cell of the tt library, side inputs non-controlling.
module chain_tt (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  ufl_nand3_svt_1 u3 (.A(1'b1), .B(n2), .C(1'b1), .Y(n3));
  sky130_fd_sc_hd__o22ai_1 u4 (.A1(n3), .A2(1'b0), .B1(1'b1), .B2(1'b0), .Y(n4));
  ufl_mux2_tg_1 u5 (.A0(n4), .A1(1'b0), .S(1'b0), .X(n5));
  ufl_ebuf_1 u6 (.A(n5), .TE(1'b1), .Z(out));
endmodule
