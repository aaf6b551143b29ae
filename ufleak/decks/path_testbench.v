// Path testbench: the SDF annotated on the netlist, each run's edge and its output changes printed.
`timescale 1ns / 10fs
module ufleak_testbench;
    reg $registers;
    wire $outputs;

    $top dut ($connections);

    initial begin
        $$sdf_annotate("$sdf", dut);
$steps
        $$finish;
    end

$monitors
endmodule
