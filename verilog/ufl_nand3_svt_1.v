// Functional model of the standard-threshold three-input NAND.
module ufl_nand3_svt_1 (Y, A, B, C);
    output Y;
    input A, B, C;

    assign Y = ~(A & B & C);
endmodule
