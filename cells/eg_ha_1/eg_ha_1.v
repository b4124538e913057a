// eg_ha_1.v, written by char/verilog.tcl (make verilog) from the function
// and the middle delays of eg_nearvt_carrycells__tt_025C_0v50.lib

`timescale 1ns / 1ps
`celldefine
module eg_ha_1 (
    COUT, SUM, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);

    output COUT;
    output SUM;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign COUT = A & B;
    assign SUM = A ^ B;

    specify
        (A => COUT) = (228.022, 175.276);
        (B => COUT) = (207.070, 165.588);
        if (!B) (A => SUM) = (182.230, 194.285);
        if (B) (A => SUM) = (295.035, 289.924);
        if (!A) (B => SUM) = (190.058, 211.608);
        if (A) (B => SUM) = (279.288, 268.468);
    endspecify
endmodule
`endcelldefine
