// An inverter driving a NAND3 that drives the output port.
module path_two_net (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(out));
endmodule
