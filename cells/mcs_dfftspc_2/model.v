// mcs_dfftspc_2: positive-edge D flip-flop (TSPC), drive 2, no reset.
// Q is X until the first rising clock edge; a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfftspc_2 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK) q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (100, 100);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK, 50);
        $hold(posedge CLK, D, 50);
`else
        $setup(D, posedge CLK, 50, notifier);
        $hold(posedge CLK, D, 50, notifier);
        $width(posedge CLK, 200, 0, notifier);
        $width(negedge CLK, 200, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine
