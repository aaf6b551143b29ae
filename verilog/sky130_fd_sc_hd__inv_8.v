// Functional model of the kit's drive-8 inverter.
module sky130_fd_sc_hd__inv_8 (Y, A);
    output Y;
    input A;

    assign Y = ~A;
endmodule
