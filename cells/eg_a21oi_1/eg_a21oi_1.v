// eg_a21oi_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_a21oi_1 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output Y;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign Y = ~((A1 & A2) | B1);

    specify
        (A1 => Y) = (176.773, 158.592);
        (A2 => Y) = (169.182, 144.515);
        (B1 => Y) = (136.548, 71.618);
    endspecify
endmodule
`endcelldefine
