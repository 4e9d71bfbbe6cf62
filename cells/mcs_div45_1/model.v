// mcs_div45_1: dual-modulus divide-by-4/5 prescaler (netlist.py): MC = 0
// divides CLK by 4, MC = 1 by 5; FOUT is the second flop's state.  No reset:
// the output is X until a start state is forced (the bench tries every one).
`timescale 1ps/1ps
`celldefine
module mcs_div45_1 (CLK, MC, FOUT
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, MC;
    output FOUT;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q1_r, q2_r, q3_r;

    always @(posedge CLK) begin
        q1_r <= ~(q2_r | q3_r);
        q2_r <= q1_r;
        q3_r <= q2_r & MC;
    end
    buf (FOUT, q2_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (FOUT +: 1'b0)) = (100, 100);
`ifndef YOSYS
        $setup(MC, posedge CLK, 50);
        $hold(posedge CLK, MC, 50);
        $width(posedge CLK, 200);
        $width(negedge CLK, 200);
`endif
    endspecify
endmodule
`endcelldefine
