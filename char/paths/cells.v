// ------------------------------------------------------------------------
// cells.v   eight stages of eg_a21oi_1, eg_maj3_1, eg_fa_1 and eg_ha_1
// ------------------------------------------------------------------------

module path_cells (in, hi, lo, out);
    input  in;
    input  hi;
    input  lo;
    output out;
    wire   net1, net2, net3, net4, net5, net6, net7;
    wire   carry4, sum6;

    // Stage 1, fanout 1
    eg_inv_1   stage1 (.A(in), .Y(net1));

    // Stage 2 through A1, fanout 2
    eg_a21oi_1 stage2 (.A1(net1), .A2(hi), .B1(lo), .Y(net2));
    eg_inv_1   load2_1 (.A(net2), .Y());

    // Stage 3 through A, fanout 3
    eg_maj3_1  stage3 (.A(net2), .B(hi), .C(lo), .X(net3));
    eg_inv_1   load3_1 (.A(net3), .Y());
    eg_inv_1   load3_2 (.A(net3), .Y());

    // Stage 4 from A to SUM, fanout 4, with COUT on a gate
    eg_fa_1    stage4 (.A(net3), .B(lo), .CIN(hi), .COUT(carry4), .SUM(net4));
    eg_inv_1   load4_1 (.A(net4), .Y());
    eg_inv_1   load4_2 (.A(net4), .Y());
    eg_inv_1   load4_3 (.A(net4), .Y());
    eg_inv_1   load4_4 (.A(carry4), .Y());

    // Stage 5 from CIN to COUT, fanout 1, SUM open
    eg_fa_1    stage5 (.A(hi), .B(lo), .CIN(net4), .COUT(net5), .SUM());

    // Stage 6 from A to COUT, fanout 2, with SUM on a gate
    eg_ha_1    stage6 (.A(net5), .B(hi), .COUT(net6), .SUM(sum6));
    eg_inv_1   load6_1 (.A(net6), .Y());
    eg_inv_1   load6_2 (.A(sum6), .Y());

    // Stage 7 from A to SUM, fanout 3, COUT open
    eg_ha_1    stage7 (.A(net6), .B(hi), .COUT(), .SUM(net7));
    eg_inv_1   load7_1 (.A(net7), .Y());
    eg_inv_1   load7_2 (.A(net7), .Y());

    // Stage 8 through B1, fanout 4 on out
    eg_a21oi_1 stage8 (.A1(lo), .A2(hi), .B1(net7), .Y(out));
    eg_inv_1   load8_1 (.A(out), .Y());
    eg_inv_1   load8_2 (.A(out), .Y());
    eg_inv_1   load8_3 (.A(out), .Y());
    eg_inv_1   load8_4 (.A(out), .Y());
endmodule
