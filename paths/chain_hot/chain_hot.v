// Three-stage chain through every cell of the hot sample, side inputs non-controlling.
module chain_hot (in, out);
  input in;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(1'b1), .C(1'b1), .Y(n1));
  ufl_nand3_svt_1 u2 (.A(1'b1), .B(n1), .C(1'b1), .Y(n2));
  ufl_ebuf_1 u3 (.A(n2), .TE(1'b1), .Z(out));
endmodule
