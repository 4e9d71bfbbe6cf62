// mcs_dfrtspc_1: positive-edge D flip-flop (TSPC), drive 1, asynchronous
// active-low reset.  Q is X until the first rising clock edge or reset; a
// timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfrtspc_1 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D, RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q_r <= 1'b0;
        else q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
    // the reset is a level: held low from time 0 it clears the flop without
    // a clock edge, also where the block above starts after RESET_B's first
    // value is set (a cell clocked by another cell's X output)
    always wait (RESET_B === 1'b0) begin q_r <= 1'b0; @(RESET_B); end
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (100, 100);
        (negedge RESET_B => (Q : 1'b0)) = (100, 100);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK &&& RESET_B, 50);
        $hold(posedge CLK, D &&& RESET_B, 50);
        $recovery(posedge RESET_B, posedge CLK, 50);
        $removal(posedge RESET_B, posedge CLK, 50);
`else
        $setup(D, posedge CLK &&& RESET_B, 50, notifier);
        $hold(posedge CLK, D &&& RESET_B, 50, notifier);
        $recovery(posedge RESET_B, posedge CLK, 50, notifier);
        $removal(posedge RESET_B, posedge CLK, 50, notifier);
        $width(posedge CLK, 200, 0, notifier);
        $width(negedge CLK, 200, 0, notifier);
        $width(negedge RESET_B, 200, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine
