// mcs_div2tspc_1: TSPC divide-by-2, drive 1: Q toggles on each rising CLK edge.
// No reset: Q is X until forced (a bench forces q_r); a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_div2tspc_1 (CLK, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK) q_r <= !q_r;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: !Q)) = (100, 100);
`ifndef YOSYS  // Yosys's specify parser takes no $width
        $width(posedge CLK, 200, 0, notifier);
        $width(negedge CLK, 200, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine
