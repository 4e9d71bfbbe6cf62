// Programmable divider, natural synchronous form: one out pulse (one clk
// cycle high) every N = 64 + p clk cycles, p = 0..63 (the range of a chain of
// six 2/3 cells). Synchronous reset, so flops without a reset pin can hold it.
module pdiv (input clk, input rst, input [5:0] p, output reg out);
    reg [6:0] cnt;
    wire tc = cnt == 7'd0;
    always @(posedge clk)
        if (rst) begin
            cnt <= 7'd0;
            out <= 1'b0;
        end else begin
            cnt <= tc ? {1'b0, 6'd63} + p : cnt - 7'd1;
            out <= tc;
        end
endmodule
