// eg_inv_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign Y = ~A;

    specify
        (A => Y) = (92.379, 93.586);
    endspecify
endmodule
`endcelldefine
