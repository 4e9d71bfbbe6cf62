// Three-stage ripple counter of mcs_dfrtspc_1 (tests/test_lowest_clock.py):
// stage i+1 is clocked by ~Q of stage i, so s2 runs at 1/4 of clk.
module ripple3 (input clk, input rst_n, output q2);
    wire q0, q1, n0, n1, n2;
    mcs_dfrtspc_1 s0 (.CLK(clk), .D(n0), .RESET_B(rst_n), .Q(q0));
    sg13g2_inv_1 i0 (.A(q0), .Y(n0));
    mcs_dfrtspc_1 s1 (.CLK(n0), .D(n1), .RESET_B(rst_n), .Q(q1));
    sg13g2_inv_1 i1 (.A(q1), .Y(n1));
    mcs_dfrtspc_1 s2 (.CLK(n1), .D(n2), .RESET_B(rst_n), .Q(q2));
    sg13g2_inv_1 i2 (.A(q2), .Y(n2));
endmodule
