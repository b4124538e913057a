// ------------------------------------------------------------------------
// construction.v   bit slices on the library's cells
// ------------------------------------------------------------------------

// Yosys techmap rules. Each rule is a whole implementation of its slice,
// and synth.ys chooses the rule of each slice instance by its type.

(* techmap_celltype = "eg_arith8_half" *)
module eg_construct_half_ha (
    input  wire a,
    input  wire b,
    output wire s,
    output wire co
);

    eg_ha_1 u_ha (.A(a), .B(b), .SUM(s), .COUT(co));

endmodule

(* techmap_celltype = "eg_arith8_full" *)
module eg_construct_full_fa (
    input  wire a,
    input  wire b,
    input  wire ci,
    output wire s,
    output wire co
);

    eg_fa_1 u_fa (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT(co));

endmodule

// The carry out leaves by eg_maj3_1, so the port's load is off the full
// adder's output. The full adder's COUT is left open.
(* techmap_celltype = "eg_arith8_full_maj3" *)
module eg_construct_full_maj3 (
    input  wire a,
    input  wire b,
    input  wire ci,
    output wire s,
    output wire co
);

    eg_fa_1   u_fa   (.A(a), .B(b), .CIN(ci), .SUM(s), .COUT());
    eg_maj3_1 u_maj3 (.A(a), .B(b), .C(ci), .X(co));

endmodule
