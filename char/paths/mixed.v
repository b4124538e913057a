// ------------------------------------------------------------------------
// mixed.v   six inverting stages of eg_inv_1 and eg_nand3_1
// ------------------------------------------------------------------------

module path_mixed (in, hi, out);
    input  in;
    input  hi;
    output out;
    wire   net1, net2, net3, net4, net5;

    // Stage 1, fanout 1
    eg_inv_1   stage1 (.A(in), .Y(net1));

    // Stage 2 through A, fanout 2
    eg_nand3_1 stage2 (.A(net1), .B(hi), .C(hi), .Y(net2));
    eg_inv_1   load2_1 (.A(net2), .Y());

    // Stage 3, fanout 4
    eg_inv_1   stage3 (.A(net2), .Y(net3));
    eg_inv_1   load3_1 (.A(net3), .Y());
    eg_inv_1   load3_2 (.A(net3), .Y());
    eg_inv_1   load3_3 (.A(net3), .Y());

    // Stage 4 through B, fanout 3
    eg_nand3_1 stage4 (.A(hi), .B(net3), .C(hi), .Y(net4));
    eg_inv_1   load4_1 (.A(net4), .Y());
    eg_inv_1   load4_2 (.A(net4), .Y());

    // Stage 5 through C, fanout 2
    eg_nand3_1 stage5 (.A(hi), .B(hi), .C(net4), .Y(net5));
    eg_inv_1   load5_1 (.A(net5), .Y());

    // Stage 6, fanout 1, and the gate load on out
    eg_inv_1   stage6 (.A(net5), .Y(out));
    eg_inv_1   load6_1 (.A(out), .Y());
endmodule
