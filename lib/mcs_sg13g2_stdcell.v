// mcs_sg13g2_stdcell: behavioural models; specify numbers in ps from mcs_sg13g2_stdcell_typ_1p20V_25C.lib at 0.0186 ns input slew and 0.005 pF output load

// mcs_dfftspc_1: positive-edge D flip-flop (TSPC), drive 1, no reset.
// Q is X until the first rising clock edge; a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfftspc_1 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK) q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (132, 180);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK, 91);
        $hold(posedge CLK, D, 53);
`else
        $setup(D, posedge CLK, 91, notifier);
        $hold(posedge CLK, D, 53, notifier);
        $width(posedge CLK, 69, 0, notifier);
        $width(negedge CLK, 83, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine

// mcs_dfrtspc_1: positive-edge D flip-flop (TSPC), drive 1, asynchronous
// active-low reset.  Q is X until the first rising clock edge or reset; a
// timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfrtspc_1 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D, RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q_r <= 1'b0;
        else q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
    // the reset is a level: held low from time 0 it clears the flop without
    // a clock edge, also where the block above starts after RESET_B's first
    // value is set (a cell clocked by another cell's X output)
    always wait (RESET_B === 1'b0) begin q_r <= 1'b0; @(RESET_B); end
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (167, 196);
        (negedge RESET_B => (Q : 1'b0)) = (103, 103);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK &&& RESET_B, 85);
        $hold(posedge CLK, D &&& RESET_B, 51);
        $recovery(posedge RESET_B, posedge CLK, 14);
        $removal(posedge RESET_B, posedge CLK, 12);
`else
        $setup(D, posedge CLK &&& RESET_B, 85, notifier);
        $hold(posedge CLK, D &&& RESET_B, 51, notifier);
        $recovery(posedge RESET_B, posedge CLK, 14, notifier);
        $removal(posedge RESET_B, posedge CLK, 12, notifier);
        $width(posedge CLK, 106, 0, notifier);
        $width(negedge CLK, 83, 0, notifier);
        $width(negedge RESET_B, 55, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine

// mcs_dfftspc_2: positive-edge D flip-flop (TSPC), drive 2, no reset.
// Q is X until the first rising clock edge; a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfftspc_2 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK) q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (126, 185);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK, 91);
        $hold(posedge CLK, D, 57);
`else
        $setup(D, posedge CLK, 91, notifier);
        $hold(posedge CLK, D, 57, notifier);
        $width(posedge CLK, 88, 0, notifier);
        $width(negedge CLK, 88, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine

// mcs_dfrtspc_2: positive-edge D flip-flop (TSPC), drive 2, asynchronous
// active-low reset.  Q is X until the first rising clock edge or reset; a
// timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_dfrtspc_2 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, D, RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q_r <= 1'b0;
        else q_r <= D;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
    // the reset is a level: held low from time 0 it clears the flop without
    // a clock edge, also where the block above starts after RESET_B's first
    // value is set (a cell clocked by another cell's X output)
    always wait (RESET_B === 1'b0) begin q_r <= 1'b0; @(RESET_B); end
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: D)) = (158, 178);
        (negedge RESET_B => (Q : 1'b0)) = (120, 120);
`ifdef YOSYS  // Yosys's specify parser takes no notifier argument and no $width
        $setup(D, posedge CLK &&& RESET_B, 89);
        $hold(posedge CLK, D &&& RESET_B, 53);
        $recovery(posedge RESET_B, posedge CLK, 14);
        $removal(posedge RESET_B, posedge CLK, 14);
`else
        $setup(D, posedge CLK &&& RESET_B, 89, notifier);
        $hold(posedge CLK, D &&& RESET_B, 53, notifier);
        $recovery(posedge RESET_B, posedge CLK, 14, notifier);
        $removal(posedge RESET_B, posedge CLK, 14, notifier);
        $width(posedge CLK, 125, 0, notifier);
        $width(negedge CLK, 78, 0, notifier);
        $width(negedge RESET_B, 97, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine

// mcs_tap: well and substrate tie, no logic
`celldefine
module mcs_tap (
`ifdef USE_POWER_PINS
    VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
endmodule
`endcelldefine

// mcs_fill_1: filler, no logic
`celldefine
module mcs_fill_1 (
`ifdef USE_POWER_PINS
    VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
endmodule
`endcelldefine

// mcs_fill_2: filler, no logic
`celldefine
module mcs_fill_2 (
`ifdef USE_POWER_PINS
    VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
endmodule
`endcelldefine

// mcs_fill_4: filler, no logic
`celldefine
module mcs_fill_4 (
`ifdef USE_POWER_PINS
    VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
endmodule
`endcelldefine

// mcs_div2tspc_1: TSPC divide-by-2, drive 1: Q toggles on each rising CLK edge.
// No reset: Q is X until forced (a bench forces q_r); a timing-check violation sets Q to X.
`timescale 1ps/1ps
`celldefine
module mcs_div2tspc_1 (CLK, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK;
    output Q;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg q_r;
    reg notifier;

    always @(posedge CLK) q_r <= !q_r;
`ifndef YOSYS  // a second driver of q_r; synthesis needs only the flop
    always @(notifier) q_r <= 1'bx;
`endif
    buf (Q, q_r);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (posedge CLK => (Q +: !Q)) = (175, 216);
`ifndef YOSYS  // Yosys's specify parser takes no $width
        $width(posedge CLK, 117, 0, notifier);
        $width(negedge CLK, 43, 0, notifier);
`endif
    endspecify
endmodule
`endcelldefine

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
        (posedge CLK => (FOUT +: 1'b0)) = (195, 221);
        (posedge CLK => (MODOUT_B +: 1'b0)) = (160, 189);
`ifndef YOSYS
        $setup(P, posedge CLK, 0);
        $setup(MODIN_B, posedge CLK, 0);
        $hold(posedge CLK, P, 0);
        $hold(posedge CLK, MODIN_B, 34);
        $width(posedge CLK, 110);
        $width(negedge CLK, 71);
`endif
    endspecify
endmodule
`endcelldefine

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
        (posedge CLK => (FOUT +: 1'b0)) = (233, 248);
`ifndef YOSYS
        $setup(MC, posedge CLK, 0);
        $hold(posedge CLK, MC, 19);
        $width(posedge CLK, 129);
        $width(negedge CLK, 55);
`endif
    endspecify
endmodule
`endcelldefine

// mcs_clkbuf_1: clock buffer, X = A (two inverters), drive 1.
`timescale 1ps/1ps
`celldefine
module mcs_clkbuf_1 (A, X
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    buf (X, A);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (A => X) = (95, 119);
    endspecify
endmodule
`endcelldefine

// mcs_clkbuf_2: clock buffer, X = A (two inverters), drive 2.
`timescale 1ps/1ps
`celldefine
module mcs_clkbuf_2 (A, X
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    buf (X, A);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (A => X) = (83, 91);
    endspecify
endmodule
`endcelldefine

// mcs_nc_inv_1: TSPC NC stage, inv form, f = !A (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc_inv_1 (CLK, A, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !A;

    always @(*)
        if (!CLK) y = 1'b1;  // precharge
        else if (!f) y = 1'b0;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (81, 82);
    endspecify
endmodule
`endcelldefine

// mcs_nc_nand2_1: TSPC NC stage, nand2 form, f = !(A & B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc_nand2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A & B);

    always @(*)
        if (!CLK) y = 1'b1;  // precharge
        else if (!f) y = 1'b0;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (104, 73);
    endspecify
endmodule
`endcelldefine

// mcs_nc_nor2_1: TSPC NC stage, nor2 form, f = !(A | B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc_nor2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A | B);

    always @(*)
        if (!CLK) y = 1'b1;  // precharge
        else if (!f) y = 1'b0;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (95, 86);
    endspecify
endmodule
`endcelldefine

// mcs_nc2_inv_1: TSPC NC2 stage, inv form, f = !A (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc2_inv_1 (CLK, A, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !A;

    always @(*)
        if (CLK) y = f;  // transparent
        else if (f) y = 1'b1;  // only the p network acts while CLK is low
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (87, 43);
    endspecify
endmodule
`endcelldefine

// mcs_nc2_nand2_1: TSPC NC2 stage, nand2 form, f = !(A & B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc2_nand2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A & B);

    always @(*)
        if (CLK) y = f;  // transparent
        else if (f) y = 1'b1;  // only the p network acts while CLK is low
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (97, 56);
    endspecify
endmodule
`endcelldefine

// mcs_nc2_nor2_1: TSPC NC2 stage, nor2 form, f = !(A | B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_nc2_nor2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A | B);

    always @(*)
        if (CLK) y = f;  // transparent
        else if (f) y = 1'b1;  // only the p network acts while CLK is low
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (176, 81);
    endspecify
endmodule
`endcelldefine

// mcs_pc_inv_1: TSPC PC stage, inv form, f = !A (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc_inv_1 (CLK, A, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !A;

    always @(*)
        if (CLK) y = 1'b0;  // predischarge
        else if (f) y = 1'b1;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (69, 58);
    endspecify
endmodule
`endcelldefine

// mcs_pc_nand2_1: TSPC PC stage, nand2 form, f = !(A & B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc_nand2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A & B);

    always @(*)
        if (CLK) y = 1'b0;  // predischarge
        else if (f) y = 1'b1;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (70, 59);
    endspecify
endmodule
`endcelldefine

// mcs_pc_nor2_1: TSPC PC stage, nor2 form, f = !(A | B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc_nor2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A | B);

    always @(*)
        if (CLK) y = 1'b0;  // predischarge
        else if (f) y = 1'b1;  // evaluate; holds when the network is off
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (115, 62);
    endspecify
endmodule
`endcelldefine

// mcs_pc2_inv_1: TSPC PC2 stage, inv form, f = !A (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc2_inv_1 (CLK, A, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !A;

    always @(*)
        if (!CLK) y = f;  // transparent
        else if (!f) y = 1'b0;  // only the n network acts while CLK is high
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (60, 55);
    endspecify
endmodule
`endcelldefine

// mcs_pc2_nand2_1: TSPC PC2 stage, nand2 form, f = !(A & B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc2_nand2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A & B);

    always @(*)
        if (!CLK) y = f;  // transparent
        else if (!f) y = 1'b0;  // only the n network acts while CLK is high
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (81, 94);
    endspecify
endmodule
`endcelldefine

// mcs_pc2_nor2_1: TSPC PC2 stage, nor2 form, f = !(A | B) (docs/stages.md).
// Switch-level behaviour of the stage in each clock phase, so that a chain
// of stages simulates as the transistors do at the sampling points.
`timescale 1ps/1ps
`celldefine
module mcs_pc2_nor2_1 (CLK, A, B, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input CLK, A, B;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    reg y;
    wire f = !(A | B);

    always @(*)
        if (!CLK) y = f;  // transparent
        else if (!f) y = 1'b0;  // only the n network acts while CLK is high
    buf (Y, y);

    // Numbers in ps for the golden runs; the library's Verilog (mcs.views)
    // carries the typ Liberty's at the spec's point instead (mcs.specify).
    specify
        (CLK => Y) = (98, 61);
    endspecify
endmodule
`endcelldefine
