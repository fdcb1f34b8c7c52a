// ==============================================================================
// mult4.v : 4x4 array multiplier, single-rail
// ==============================================================================
//
// The project's copy of Roark's thesis, Analysis of Parameter Tuning on Energy
// Efficiency in Asynchronous Circuits, lacks Chapters 2 and 3, which hold its
// multiplier figures (Section 3.1), so this is the textbook carry-save array:
// 16 partial products, three carry-save rows (half adders, then two rows of
// full adders) and a ripple row that merges the last sums and carries.
//
// Each adder is written as two-input gates, so that flow/mult4.ys keeps the
// array as drawn: a half adder is one XOR and one AND, a full adder two XOR,
// two AND and one OR.

module mult4_half_adder (
  input  wire a,
  input  wire b,
  output wire s,
  output wire c
);
  assign s = a ^ b;
  assign c = a & b;
endmodule

module mult4_full_adder (
  input  wire a,
  input  wire b,
  input  wire ci,
  output wire s,
  output wire co
);
  wire half = a ^ b;

  assign s  = half ^ ci;
  assign co = (a & b) | (half & ci);
endmodule

module mult4_array (
  input  wire [3:0] a,
  input  wire [3:0] b,
  output wire [7:0] p
);
  // partial products, pp[4 i + j] = a[j] & b[i] of weight i + j
  wire [15:0] pp;

  genvar i, j;
  generate
    for (i = 0; i < 4; i = i + 1) begin : row
      for (j = 0; j < 4; j = j + 1) begin : column
        assign pp[4 * i + j] = a[j] & b[i];
      end
    end
  endgenerate

  // sums and carries of each row, indexed by weight
  wire [3:1] s1;
  wire [4:2] c1;
  wire [4:2] s2;
  wire [5:3] c2;
  wire [5:3] s3;
  wire [6:4] c3;
  wire [6:5] r;

  // carry-save row 1: pp row 0 and pp row 1
  mult4_half_adder h11 (.a(pp[1]),  .b(pp[4]),  .s(s1[1]), .c(c1[2]));
  mult4_half_adder h12 (.a(pp[2]),  .b(pp[5]),  .s(s1[2]), .c(c1[3]));
  mult4_half_adder h13 (.a(pp[3]),  .b(pp[6]),  .s(s1[3]), .c(c1[4]));

  // carry-save row 2: pp row 2
  mult4_full_adder f22 (.a(s1[2]),  .b(pp[8]),  .ci(c1[2]), .s(s2[2]), .co(c2[3]));
  mult4_full_adder f23 (.a(s1[3]),  .b(pp[9]),  .ci(c1[3]), .s(s2[3]), .co(c2[4]));
  mult4_full_adder f24 (.a(pp[7]),  .b(pp[10]), .ci(c1[4]), .s(s2[4]), .co(c2[5]));

  // carry-save row 3: pp row 3
  mult4_full_adder f33 (.a(s2[3]),  .b(pp[12]), .ci(c2[3]), .s(s3[3]), .co(c3[4]));
  mult4_full_adder f34 (.a(s2[4]),  .b(pp[13]), .ci(c2[4]), .s(s3[4]), .co(c3[5]));
  mult4_full_adder f35 (.a(pp[11]), .b(pp[14]), .ci(c2[5]), .s(s3[5]), .co(c3[6]));

  // ripple row
  mult4_half_adder h44 (.a(s3[4]),  .b(c3[4]),  .s(p[4]), .c(r[5]));
  mult4_full_adder f45 (.a(s3[5]),  .b(c3[5]),  .ci(r[5]), .s(p[5]), .co(r[6]));
  mult4_full_adder f46 (.a(pp[15]), .b(c3[6]),  .ci(r[6]), .s(p[6]), .co(p[7]));

  assign p[0] = pp[0];
  assign p[1] = s1[1];
  assign p[2] = s2[2];
  assign p[3] = s3[3];
endmodule
