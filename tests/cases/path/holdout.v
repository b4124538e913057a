// ------------------------------------------------------------------------
// holdout.v   eight stages on pins that the edge bench never sees
// ------------------------------------------------------------------------

module path_holdout (in, hi, lo, out);
    input  in;
    input  hi;
    input  lo;
    output out;
    wire   net1, net2, net3, net4, net5, net6, net7;
    wire   carry5;

    // Stage 1, fanout 1
    eg_inv_1   stage1 (.A(in), .Y(net1));

    // Stage 2 through B, fanout 3
    eg_nand3_1 stage2 (.A(hi), .B(net1), .C(hi), .Y(net2));
    eg_inv_1   load2_1 (.A(net2), .Y());
    eg_inv_1   load2_2 (.A(net2), .Y());

    // Stage 3 through A2, fanout 2
    eg_a21oi_1 stage3 (.A1(hi), .A2(net2), .B1(lo), .Y(net3));
    eg_inv_1   load3_1 (.A(net3), .Y());

    // Stage 4 through C, fanout 4
    eg_maj3_1  stage4 (.A(hi), .B(lo), .C(net3), .X(net4));
    eg_inv_1   load4_1 (.A(net4), .Y());
    eg_inv_1   load4_2 (.A(net4), .Y());
    eg_inv_1   load4_3 (.A(net4), .Y());

    // Stage 5 from B to SUM, fanout 1, with COUT on a gate
    eg_ha_1    stage5 (.A(hi), .B(net4), .COUT(carry5), .SUM(net5));
    eg_inv_1   load5_1 (.A(carry5), .Y());

    // Stage 6 from B to SUM, fanout 2, COUT open
    eg_fa_1    stage6 (.A(hi), .B(net5), .CIN(lo), .COUT(), .SUM(net6));
    eg_inv_1   load6_1 (.A(net6), .Y());

    // Stage 7 from CIN to SUM, fanout 4, COUT open
    eg_fa_1    stage7 (.A(lo), .B(hi), .CIN(net6), .COUT(), .SUM(net7));
    eg_inv_1   load7_1 (.A(net7), .Y());
    eg_inv_1   load7_2 (.A(net7), .Y());
    eg_inv_1   load7_3 (.A(net7), .Y());

    // Stage 8 through C, fanout 1 on out
    eg_nand3_1 stage8 (.A(hi), .B(hi), .C(net7), .Y(out));
    eg_inv_1   load8_1 (.A(out), .Y());
endmodule
