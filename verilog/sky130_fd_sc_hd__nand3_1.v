// Functional model of the kit's three-input NAND.
module sky130_fd_sc_hd__nand3_1 (Y, A, B, C);
    output Y;
    input A, B, C;

    assign Y = ~(A & B & C);
endmodule
