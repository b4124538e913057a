// eg_maj3_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_maj3_1 (
    X, A, B, C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output X;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = (A & B) | (A & C) | (B & C);

    specify
        (A => X) = (203.758, 232.493);
        (B => X) = (204.107, 234.040);
        (C => X) = (184.159, 208.432);
    endspecify
endmodule
`endcelldefine
