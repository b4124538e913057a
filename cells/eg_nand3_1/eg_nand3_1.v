// eg_nand3_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_nand3_1 (
    Y, A, B, C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output Y;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign Y = ~(A & B & C);

    specify
        (A => Y) = (103.268, 167.719);
        (B => Y) = (106.831, 187.087);
        (C => Y) = (109.240, 197.508);
    endspecify
endmodule
`endcelldefine
