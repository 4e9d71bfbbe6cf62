// mcs_clkbuf_1: clock buffer, X = A (two inverters), drive 1.
`timescale 1ps/1ps
`celldefine
module mcs_clkbuf_1 (A, X
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    buf (X, A);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (A => X) = (50, 50);
    endspecify
endmodule
`endcelldefine
