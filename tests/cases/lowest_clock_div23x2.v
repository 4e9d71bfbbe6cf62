// Two mcs_div23_1 cells of a 2/3 chain (tests/test_lowest_clock.py): d1 is
// clocked by d0's FOUT, whose period varies from 2 to 3 clk periods.
module div23x2 (input clk, input p0, input p1, input mi, output out);
    wire f0, f1, m1, m0;
    mcs_div23_1 d0 (.CLK(clk), .P(p0), .MODIN_B(m1), .FOUT(f0), .MODOUT_B(m0));
    mcs_div23_1 d1 (.CLK(f0), .P(p1), .MODIN_B(mi), .FOUT(f1), .MODOUT_B(m1));
    assign out = m0;
endmodule
