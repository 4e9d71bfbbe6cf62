// 8-bit asynchronous ripple up-counter with active-low asynchronous reset.
// Stage i toggles on the falling edge of q[i-1]: it is clocked by ~q[i-1],
// the same inverter that feeds stage i-1's own D, so no extra gate per stage.
module ripple8 (input clk, input rst_n, output [7:0] q);
    wire [8:0] c = {~q, clk};
    genvar i;
    generate for (i = 0; i < 8; i = i + 1) begin : st
        reg r;
        always @(posedge c[i] or negedge rst_n)
            if (!rst_n) r <= 1'b0; else r <= ~r;
        assign q[i] = r;
    end endgenerate
endmodule
