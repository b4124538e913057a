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
        (A1 => Y) = (179.557, 164.242);
        (A2 => Y) = (171.975, 149.358);
        (B1 => Y) = (137.810, 77.244);
    endspecify
endmodule
`endcelldefine
