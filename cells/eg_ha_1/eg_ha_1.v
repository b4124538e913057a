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
        (A => COUT) = (228.078, 175.321);
        (B => COUT) = (207.063, 165.591);
        if (!B) (A => SUM) = (182.116, 194.131);
        if (B) (A => SUM) = (294.957, 289.871);
        if (!A) (B => SUM) = (189.948, 211.455);
        if (A) (B => SUM) = (279.160, 268.353);
    endspecify
endmodule
`endcelldefine
