// Gate-level check of the routed divider: for each ratio p, the distance
// between successive rising edges of out must be 64 + p clk cycles (four
// periods per ratio, after the first edge). The VCD covers the run at the last
// ratio, p = 5. With DIV23 (the chain of mcs_div23_1, which has no reset) the
// cells' state is forced to 0 during rst instead.
`timescale 1ps/1ps
module tb;
    reg clk = 0, rst = 1;
    reg [5:0] p = 0;
    wire out;
    integer errors = 0, k, c, i;
    integer ratios [0:3];
    pdiv dut (.clk(clk), .rst(rst), .p(p), .out(out));
    always #(`PERIOD_PS / 2) clk = ~clk;
`ifdef DIV23
    initial forever begin if (rst) begin
        force dut.d0.fout_r = 0; force dut.d1.fout_r = 0; force dut.d2.fout_r = 0;
        force dut.d3.fout_r = 0; force dut.d4.fout_r = 0; force dut.d5.fout_r = 0;
        force dut.d0.modout_b_r = 1; force dut.d1.modout_b_r = 1; force dut.d2.modout_b_r = 1;
        force dut.d3.modout_b_r = 1; force dut.d4.modout_b_r = 1; force dut.d5.modout_b_r = 1;
    end else begin
        release dut.d0.fout_r; release dut.d1.fout_r; release dut.d2.fout_r;
        release dut.d3.fout_r; release dut.d4.fout_r; release dut.d5.fout_r;
        release dut.d0.modout_b_r; release dut.d1.modout_b_r; release dut.d2.modout_b_r;
        release dut.d3.modout_b_r; release dut.d4.modout_b_r; release dut.d5.modout_b_r;
    end @(rst); end   // runs once at time 0, then on every change of rst
`endif
    task next_rise; begin
        while (out !== 1'b0 && c < 300) begin @(negedge clk); c = c + 1; end
        while (out !== 1'b1 && c < 300) begin @(negedge clk); c = c + 1; end
    end endtask
    initial begin
        ratios[0] = 0; ratios[1] = 63; ratios[2] = 37; ratios[3] = 5;
        for (k = 0; k < 4; k = k + 1) begin
            rst = 1; p = ratios[k];
            repeat (3) @(negedge clk);
            rst = 0;
            if (k == 3) begin $dumpfile(`VCD); $dumpvars(0, dut); end
            c = 0; next_rise;                    // phase after reset is free
            for (i = 0; i < 4; i = i + 1) begin
                c = 0; next_rise;
                if (c != 64 + p) begin
                    $display("FAIL p=%0d: period %0d cycles, expected %0d", p, c, 64 + p);
                    errors = errors + 1;
                end
            end
        end
        $dumpflush;
        if (errors == 0) $display("PASS divides by 64, 127, 101, 69"); else $display("FAIL %0d errors", errors);
        $finish;
    end
endmodule
