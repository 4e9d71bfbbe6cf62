// Programmable divider, classic form with our cells: a Vaucher chain of six
// mcs_div23_1 dual-modulus cells, N = 64 + p (p = 0..63), the same ratio
// range and ports as pdiv.v. Cell i is clocked by cell i-1's FOUT; cell 0's
// active-low MODOUT_B, inverted, is the output pulse. The cells have no
// reset: rst is unused, and from its worst start state the chain divides
// wrong for up to five output periods (reports/div23_chain.md; tb.v forces a
// start state in simulation).
module pdiv (input clk, input rst, input [5:0] p, output out);
    wire [5:0] f, mb;
    mcs_div23_1 d0 (.CLK(clk),  .P(p[0]), .MODIN_B(mb[1]), .FOUT(f[0]), .MODOUT_B(mb[0]));
    mcs_div23_1 d1 (.CLK(f[0]), .P(p[1]), .MODIN_B(mb[2]), .FOUT(f[1]), .MODOUT_B(mb[1]));
    mcs_div23_1 d2 (.CLK(f[1]), .P(p[2]), .MODIN_B(mb[3]), .FOUT(f[2]), .MODOUT_B(mb[2]));
    mcs_div23_1 d3 (.CLK(f[2]), .P(p[3]), .MODIN_B(mb[4]), .FOUT(f[3]), .MODOUT_B(mb[3]));
    mcs_div23_1 d4 (.CLK(f[3]), .P(p[4]), .MODIN_B(mb[5]), .FOUT(f[4]), .MODOUT_B(mb[4]));
    mcs_div23_1 d5 (.CLK(f[4]), .P(p[5]), .MODIN_B(1'b0),  .FOUT(f[5]), .MODOUT_B(mb[5]));
    assign out = ~mb[0];
endmodule
