// Gate-level check of the routed ripple counter: after reset, q must equal
// the number of clk rising edges mod 256, checked at every falling edge over
// 600 cycles (wraps twice). The VCD covers exactly the checked window.
`timescale 1ps/1ps
module tb;
    reg clk = 0, rst_n = 0;
    wire [7:0] q;
    integer n = 0, errors = 0;
    ripple8 dut (.clk(clk), .rst_n(rst_n), .q(q));
    always #(`PERIOD_PS / 2) clk = ~clk;
    initial begin
        #(`PERIOD_PS * 3) rst_n = 1;
        @(negedge clk);
        if (q !== 8'd0) begin $display("FAIL reset q=%b", q); errors = errors + 1; end
        $dumpfile(`VCD); $dumpvars(0, dut);
        repeat (600) begin
            @(posedge clk) n = n + 1;
            @(negedge clk);
            if (q !== n[7:0]) begin
                if (errors < 10) $display("FAIL after %0d edges q=%b", n, q);
                errors = errors + 1;
            end
        end
        $dumpflush;
        if (errors == 0) $display("PASS counts 600 edges"); else $display("FAIL %0d errors", errors);
        $finish;
    end
endmodule
