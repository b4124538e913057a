// eg_fa_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_fa_1 (
    COUT, SUM, A, B, CIN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;

    specify
        (A => COUT) = (273.640, 340.447);
        (B => COUT) = (265.442, 315.559);
        (CIN => COUT) = (252.814, 310.208);
        if (!B && !CIN || B && CIN) (A => SUM) = (293.711, 329.781);
        if (!B && CIN || B && !CIN) (A => SUM) = (447.922, 397.761);
        if (!A && !CIN || A && CIN) (B => SUM) = (279.372, 316.080);
        if (!A && CIN || A && !CIN) (B => SUM) = (428.305, 394.289);
        if (!A && !B || A && B) (CIN => SUM) = (269.132, 307.543);
        if (!A && B || A && !B) (CIN => SUM) = (416.771, 378.881);
    endspecify
endmodule
`endcelldefine
