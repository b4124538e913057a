// ------------------------------------------------------------------------
// gates.v   Yosys gates on the library's cells
// ------------------------------------------------------------------------

// A two-input gate joins two inputs of one cell. eg_nand3_1 with A and B
// joined is a two-input NAND, and eg_a21oi_1 with A1 and A2 joined is a
// two-input NOR.

(* techmap_celltype = "$_NOT_" *)
module eg_gate_not (input A, output Y);
    eg_inv_1 u_inv (.A(A), .Y(Y));
endmodule

(* techmap_celltype = "$_NAND_" *)
module eg_gate_nand (input A, input B, output Y);
    eg_nand3_1 u_nand (.A(A), .B(A), .C(B), .Y(Y));
endmodule

(* techmap_celltype = "$_NOR_" *)
module eg_gate_nor (input A, input B, output Y);
    eg_a21oi_1 u_nor (.A1(A), .A2(A), .B1(B), .Y(Y));
endmodule

(* techmap_celltype = "$_AOI3_" *)
module eg_gate_aoi3 (input A, input B, input C, output Y);
    eg_a21oi_1 u_aoi (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule
