// mcs_nc2_nor2_1: TSPC NC2 stage, nor2 form, f = !(A | B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc2_nor2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A | B);

    always @(*)
        if (CLK) y = f;  // transparent
        else if (f) y = 1'b1;  // only the p network acts while CLK is low
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (50, 50);
    endspecify
endmodule
`endcelldefine
