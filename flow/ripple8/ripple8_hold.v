// ripple8 for kit plus ours, each stage the flop its clock needs: the same
// 8-bit asynchronous ripple up-counter as ripple8.v (stage i clocked by
// ~q[i-1], reset active low).  The first FAST stages, at the input clock and
// its half, are our fast dynamic mcs_dfrtspc_1; the later stages, whose
// clocks fall to 1/128 of the input, below what a dynamic flop holds at
// mos_ff 1.32 V 125 C, are static: the kit's sg13g2_dfrbpq_1 (no holding
// reset flop of ours is drawn yet: docs/holding_cells.md).  Each stage's
// output net is st[i].r, as in ripple8.v, so the spec's generated clocks
// apply to both.
module ripple8 (input clk, input rst_n, output [7:0] q);
    localparam FAST = 2;
    wire [8:0] c = {~q, clk};
    genvar i;
    generate for (i = 0; i < 8; i = i + 1) begin : st
        wire r;
        if (i < FAST) begin : fast
            mcs_dfrtspc_1 ff (.CLK(c[i]), .D(~r), .RESET_B(rst_n), .Q(r));
        end else begin : hold
            sg13g2_dfrbpq_1 ff (.CLK(c[i]), .D(~r), .RESET_B(rst_n), .Q(r));
        end
        assign q[i] = r;
    end endgenerate
endmodule
