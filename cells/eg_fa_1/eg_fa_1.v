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
        (A => COUT) = (279.631, 343.029);
        (B => COUT) = (271.374, 317.480);
        (CIN => COUT) = (257.791, 312.192);
        if (!B && !CIN || B && CIN) (A => SUM) = (299.285, 332.072);
        if (!B && CIN || B && !CIN) (A => SUM) = (450.520, 403.528);
        if (!A && !CIN || A && CIN) (B => SUM) = (284.389, 318.157);
        if (!A && CIN || A && !CIN) (B => SUM) = (431.068, 400.208);
        if (!A && !B || A && B) (CIN => SUM) = (273.552, 309.124);
        if (!A && B || A && !B) (CIN => SUM) = (418.763, 383.734);
    endspecify
endmodule
`endcelldefine
