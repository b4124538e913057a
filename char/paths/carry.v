// carry.v, written by tests/block_path.tcl extract carry from the block eg_arith8
// in build/block/eg_arith8_routed.v with the routed parasitics of build/block/eg_arith8.spef

module path_carry (in, hi, lo, out);
    input  in;
    input  hi;
    input  lo;
    output out;
    wire   u_add_carry_1;
    wire   add_s_0;
    wire   u_add_carry_2;
    wire   add_s_1;
    wire   u_add_carry_3;
    wire   add_s_2;
    wire   u_add_carry_4;
    wire   add_s_3;
    wire   u_add_carry_5;
    wire   add_s_4;
    wire   u_add_carry_6;
    wire   add_s_5;
    wire   u_add_carry_7;
    wire   add_s_6;
    wire   add_s_7;

    // stage 1: u_add.bit[0].u_slice.u_fa
    eg_fa_1   u_add_bit_0_u_slice_u_fa (.A(hi), .B(lo), .CIN(in), .COUT(u_add_carry_1), .SUM(add_s_0));

    // stage 2: u_add.bit[1].u_slice.u_fa
    eg_fa_1   u_add_bit_1_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_1), .COUT(u_add_carry_2), .SUM(add_s_1));

    // stage 3: u_add.bit[2].u_slice.u_fa
    eg_fa_1   u_add_bit_2_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_2), .COUT(u_add_carry_3), .SUM(add_s_2));

    // stage 4: u_add.bit[3].u_slice.u_fa
    eg_fa_1   u_add_bit_3_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_3), .COUT(u_add_carry_4), .SUM(add_s_3));

    // stage 5: u_add.bit[4].u_slice.u_fa
    eg_fa_1   u_add_bit_4_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_4), .COUT(u_add_carry_5), .SUM(add_s_4));

    // stage 6: u_add.bit[5].u_slice.u_fa
    eg_fa_1   u_add_bit_5_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_5), .COUT(u_add_carry_6), .SUM(add_s_5));

    // stage 7: u_add.bit[6].u_slice.u_fa
    eg_fa_1   u_add_bit_6_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_6), .COUT(u_add_carry_7), .SUM(add_s_6));

    // stage 8: u_add.bit[7].u_slice.u_maj3
    eg_maj3_1 u_add_bit_7_u_slice_u_maj3 (.A(hi), .B(lo), .C(u_add_carry_7), .X(out));

    // load: u_add.bit[7].u_slice.u_fa
    eg_fa_1   u_add_bit_7_u_slice_u_fa (.A(hi), .B(lo), .CIN(u_add_carry_7), .COUT(), .SUM(add_s_7));
endmodule
