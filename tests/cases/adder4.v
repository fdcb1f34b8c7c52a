// ==============================================================================
// adder4.v : 4-bit ripple-carry adder for the ABC mapping test
// ==============================================================================

module full_adder (
    input  a,
    input  b,
    input  cin,
    output sum,
    output cout
);
    assign sum  = a ^ b ^ cin;
    assign cout = (a & b) | (cin & (a ^ b));
endmodule

module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout
);
    wire [4:0] carry;

    assign carry[0] = cin;
    assign cout     = carry[4];

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            full_adder slice (
                .a    (a[bit_index]),
                .b    (b[bit_index]),
                .cin  (carry[bit_index]),
                .sum  (sum[bit_index]),
                .cout (carry[bit_index + 1])
            );
        end
    endgenerate
endmodule
