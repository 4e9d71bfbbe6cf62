// The period of each FOUT of the 2/3 chain flow/pdiv/pdiv_div23.v (cell
// models), in clk periods between rising edges, shortest and longest over
// p = 0..63 in turn (4 x 127 clk periods each, the changes of p included;
// the first 300 clk periods, the chain settling from its start state, are
// not counted).  Prints "FOUT i shortest a longest b" per cell.
`timescale 1ps/1ps
module tb;
    reg clk = 0;
    reg [5:0] p = 0;
    wire out;
    integer n = 0, k, j;
    integer last [0:5], shortest [0:5], longest [0:5];
    pdiv dut (.clk(clk), .rst(1'b0), .p(p), .out(out));
    always #500 clk = ~clk;
    always @(posedge clk) n = n + 1;
    genvar i;
    generate for (i = 0; i < 6; i = i + 1) begin : m
        always @(posedge dut.f[i]) begin
            if (n > 300) begin
                if (n - last[i] > longest[i]) longest[i] = n - last[i];
                if (n - last[i] < shortest[i]) shortest[i] = n - last[i];
            end
            last[i] = n;
        end
    end endgenerate
    initial begin
        for (k = 0; k < 6; k = k + 1) begin last[k] = 0; shortest[k] = 1 << 30; longest[k] = 0; end
        // the cells have no reset: a start state as flow/pdiv/tb.v forces it
        dut.d0.fout_r = 0; dut.d1.fout_r = 0; dut.d2.fout_r = 0;
        dut.d3.fout_r = 0; dut.d4.fout_r = 0; dut.d5.fout_r = 0;
        dut.d0.modout_b_r = 1; dut.d1.modout_b_r = 1; dut.d2.modout_b_r = 1;
        dut.d3.modout_b_r = 1; dut.d4.modout_b_r = 1; dut.d5.modout_b_r = 1;
        for (j = 0; j < 64; j = j + 1) begin p = j; repeat (4 * 127) @(negedge clk); end
        for (k = 0; k < 6; k = k + 1) $display("FOUT %0d shortest %0d longest %0d", k, shortest[k], longest[k]);
        $finish;
    end
endmodule
