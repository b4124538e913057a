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
        (A => Y) = (100.603, 163.508);
        (B => Y) = (104.234, 182.128);
        (C => Y) = (106.678, 192.103);
    endspecify
endmodule
`endcelldefine
