// ------------------------------------------------------------------------
// eg_arith8.v   incrementer, adder and priority encoder
// ------------------------------------------------------------------------

module eg_arith8 (
    input  wire [7:0] inc_a,
    output wire [7:0] inc_y,
    output wire       inc_co,
    input  wire [7:0] add_a,
    input  wire [7:0] add_b,
    input  wire       add_ci,
    output wire [7:0] add_s,
    output wire       add_co,
    input  wire [7:0] enc_req,
    output wire [2:0] enc_idx,
    output wire       enc_valid
);

    eg_arith8_inc u_inc (
        .a  (inc_a),
        .y  (inc_y),
        .co (inc_co)
    );

    eg_arith8_add u_add (
        .a  (add_a),
        .b  (add_b),
        .ci (add_ci),
        .s  (add_s),
        .co (add_co)
    );

    eg_arith8_enc u_enc (
        .req   (enc_req),
        .idx   (enc_idx),
        .valid (enc_valid)
    );

endmodule

// ------------------------------------------------------------------------
// Incrementer: y = a + 1
// ------------------------------------------------------------------------

module eg_arith8_inc (
    input  wire [7:0] a,
    output wire [7:0] y,
    output wire       co
);

    wire [8:1] carry;

    // Bit 0 adds the constant one
    assign y[0]     = ~a[0];
    assign carry[1] = a[0];

    genvar i;
    generate
        for (i = 1; i < 8; i = i + 1) begin : bit
            eg_arith8_half u_slice (
                .a  (a[i]),
                .b  (carry[i]),
                .s  (y[i]),
                .co (carry[i + 1])
            );
        end
    endgenerate

    assign co = carry[8];

endmodule

// ------------------------------------------------------------------------
// Ripple-carry adder: {co, s} = a + b + ci
// ------------------------------------------------------------------------

module eg_arith8_add (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [7:0] s,
    output wire       co
);

    wire [8:0] carry;

    assign carry[0] = ci;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit
            eg_arith8_full u_slice (
                .a  (a[i]),
                .b  (b[i]),
                .ci (carry[i]),
                .s  (s[i]),
                .co (carry[i + 1])
            );
        end
    endgenerate

    assign co = carry[8];

endmodule

// ------------------------------------------------------------------------
// Priority encoder: index of the highest request
// ------------------------------------------------------------------------

module eg_arith8_enc (
    input  wire [7:0] req,
    output reg  [2:0] idx,
    output wire       valid
);

    integer k;

    always @(*) begin
        idx = 3'd0;
        for (k = 0; k < 8; k = k + 1)
            if (req[k])
                idx = k[2:0];
    end

    assign valid = |req;

endmodule

// ------------------------------------------------------------------------
// Bit slices
// ------------------------------------------------------------------------

module eg_arith8_half (
    input  wire a,
    input  wire b,
    output wire s,
    output wire co
);

    assign {co, s} = a + b;

endmodule

module eg_arith8_full (
    input  wire a,
    input  wire b,
    input  wire ci,
    output wire s,
    output wire co
);

    assign {co, s} = a + b + ci;

endmodule
