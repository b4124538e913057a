// ------------------------------------------------------------------------
// fo4.v   five eg_inv_1 stages at a fanout of four
// ------------------------------------------------------------------------

module path_fo4 (in, out);
    input  in;
    output out;
    wire   net1, net2, net3, net4;

    // Each stage drives the next and three loads, the last stage four
    eg_inv_1 stage1 (.A(in), .Y(net1));
    eg_inv_1 load1_1 (.A(net1), .Y());
    eg_inv_1 load1_2 (.A(net1), .Y());
    eg_inv_1 load1_3 (.A(net1), .Y());
    eg_inv_1 stage2 (.A(net1), .Y(net2));
    eg_inv_1 load2_1 (.A(net2), .Y());
    eg_inv_1 load2_2 (.A(net2), .Y());
    eg_inv_1 load2_3 (.A(net2), .Y());
    eg_inv_1 stage3 (.A(net2), .Y(net3));
    eg_inv_1 load3_1 (.A(net3), .Y());
    eg_inv_1 load3_2 (.A(net3), .Y());
    eg_inv_1 load3_3 (.A(net3), .Y());
    eg_inv_1 stage4 (.A(net3), .Y(net4));
    eg_inv_1 load4_1 (.A(net4), .Y());
    eg_inv_1 load4_2 (.A(net4), .Y());
    eg_inv_1 load4_3 (.A(net4), .Y());
    eg_inv_1 stage5 (.A(net4), .Y(out));
    eg_inv_1 load5_1 (.A(out), .Y());
    eg_inv_1 load5_2 (.A(out), .Y());
    eg_inv_1 load5_3 (.A(out), .Y());
    eg_inv_1 load5_4 (.A(out), .Y());
endmodule
