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
        (A => COUT) = (222.353, 172.538);
        (B => COUT) = (202.218, 162.911);
        if (!B) (A => SUM) = (177.512, 192.363);
        if (B) (A => SUM) = (292.238, 284.277);
        if (!A) (B => SUM) = (185.345, 209.145);
        if (A) (B => SUM) = (276.644, 263.673);
    endspecify
endmodule
`endcelldefine
