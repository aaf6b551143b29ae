// Small logic block that uses every function of the cell set, for the mapping check.
module mapped_design (a, b, c, d, s, en, y_nand, y_oai, y_mux, y_inv, bus);
    input a, b, c, d, s, en;
    output y_nand, y_oai, y_mux, y_inv, bus;

    wire shared;                        // drives four of the five outputs

    assign shared = ~(a & b & c);
    assign y_nand = shared;
    assign y_oai = ~((shared | d) & (a | s));
    assign y_mux = s ? shared : d;
    assign y_inv = ~d;
    assign bus = en ? shared : 1'bz;
endmodule
