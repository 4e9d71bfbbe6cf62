// mcs_pc_inv_1: TSPC PC stage, inv form, f = !A (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc_inv_1 (CLK, A, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !A;

    always @(*)
        if (CLK) y = 1'b0;  // predischarge
        else if (f) y = 1'b1;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (50, 50);
    endspecify
endmodule
`endcelldefine
