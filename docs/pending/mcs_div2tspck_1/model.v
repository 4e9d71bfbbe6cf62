// mcs_div2tspck_1: TSPC divide-by-2 with keepers, drive 1: Q toggles on each rising CLK edge.
// No reset: Q is X until forced (a bench forces q_r); a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_div2tspck_1 (CLK, Q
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

    // Placeholder values in ps (integers: Yosys turns real specify values into
    // strings); the Liberty file carries the characterised timing.
    specify
        (posedge CLK => (Q +: !Q)) = (100, 100);
`ifndef YOSYS  // Yosys's specify parser takes no $width
        $width(posedge CLK, 200, 0, notifier);
        $width(negedge CLK, 200, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine
