// Netlist of rtl/mapped_design.v on the tt library with the three-state driver enabled by s instead of en.
module mapped_design (a, b, c, d, s, en, y_nand, y_oai, y_mux, y_inv, bus);
    input a, b, c, d, s, en;
    output y_nand, y_oai, y_mux, y_inv, bus;
    wire and_ac, shared;

    sky130_fd_sc_hd__inv_8 inverter (.A(d), .Y(y_inv));
    ufl_mux2_tg_1 and_gate (.A0(1'b0), .A1(a), .S(c), .X(and_ac));
    sky130_fd_sc_hd__nand3_1 nand_gate (.A(b), .B(and_ac), .C(1'b1), .Y(shared));
    ufl_mux2_tg_1 mux (.A0(d), .A1(shared), .S(s), .X(y_mux));
    sky130_fd_sc_hd__o22ai_1 oai (.A1(s), .A2(a), .B1(shared), .B2(d), .Y(y_oai));
    ufl_ebuf_1 driver (.A(shared), .TE(s), .Z(bus));
    assign y_nand = shared;
endmodule
