// mcs_div23_1: dual-modulus divide-by-2/3 cell of a Vaucher-style chain
// (netlist.py).  Active-low modulus signals.  No reset: outputs are X until a
// start state is forced (the bench tries every one).
`timescale 1ps/1ps
`celldefine
module mcs_div23_1 (CLK, P, MODIN_B, FOUT, MODOUT_B
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, P, MODIN_B;
    output FOUT, MODOUT_B;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg fout_r, modout_b_r;

    // FOUT' = fo | (m & P) with fo = !FOUT, m = !MODOUT_B; MODOUT_B' = MODIN_B | FOUT
    always @(posedge CLK) begin
        fout_r <= ~fout_r | (~modout_b_r & P);
        modout_b_r <= MODIN_B | fout_r;
    end
    buf (FOUT, fout_r);
    buf (MODOUT_B, modout_b_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (FOUT +: 1'b0)) = (100, 100);
        (posedge CLK => (MODOUT_B +: 1'b0)) = (100, 100);
`ifndef YOSYS
        $setup(P, posedge CLK, 50);
        $setup(MODIN_B, posedge CLK, 50);
        $hold(posedge CLK, P, 50);
        $hold(posedge CLK, MODIN_B, 50);
        $width(posedge CLK, 200);
        $width(negedge CLK, 200);
`endif
    endspecify
endmodule
`endcelldefine
