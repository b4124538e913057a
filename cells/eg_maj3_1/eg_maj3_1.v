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
        (A => X) = (209.300, 235.187);
        (B => X) = (209.956, 236.780);
        (C => X) = (188.999, 210.403);
    endspecify
endmodule
`endcelldefine
