// Select and enable paths: S through two multiplexers of opposite data order, and TE to Z.
module select_tt (s, te, out_p, out_n);
  input s, te;
  output out_p, out_n;
  wire n1, n2;
  ufl_mux2_tg_1 u1 (.A0(1'b0), .A1(1'b1), .S(s), .X(n1));
  ufl_mux2_tg_1 u2 (.A0(1'b1), .A1(1'b0), .S(s), .X(n2));
  ufl_ebuf_1 u3 (.A(n1), .TE(te), .Z(out_p));
  ufl_ebuf_1 u4 (.A(n2), .TE(te), .Z(out_n));
endmodule
