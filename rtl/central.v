// ==============================================================================
// central.v : dual-rail block of the central five cells, structural
// ==============================================================================
//
// Six slices, each over a triple (a, b, c) of the four dual-rail inputs x,
// compute y = a | (b & c) twice: once in NCL (y_t, y_f) and once in MTNCL
// (z_t, z_f, slept by sleep). Each slice also gives done, high once its
// result is decided. y_t holds until all of its three rails are NULL, while
// y_f and done are plain gates and fall as soon as their result is undecided.
// A NULL wave (x_t = x_f = 0, sleep = 1) clears every output. The threshold
// gates hold no initial value, so a NULL wave must come first.
//
// Slice    a   b   c
//   0      x0  x1  x2
//   1      x1  x2  x3
//   2      x2  x3  x0
//   3      x3  x0  x1
//   4      x0  x2  x3
//   5      x1  x3  x0

module central (
  input  wire [3:0] x_t,
  input  wire [3:0] x_f,
  input  wire       sleep,
  output wire [5:0] y_t,
  output wire [5:0] y_f,
  output wire [5:0] z_t,
  output wire [5:0] z_f,
  output wire [5:0] done
);
  wire [5:0] yn_t;  // !(a_t | b_t & c_t)
  wire [5:0] yn_f;  // !(a_f & (b_f | c_f))

  // Slice 0: a = x0, b = x1, c = x2
  emtal_th23w2_1  y0t (.A(x_t[0]), .B(x_t[1]), .C(x_t[2]), .Z(y_t[0]));
  emtal_aoi21_1   n0t (.A1(x_t[1]), .A2(x_t[2]), .B1(x_t[0]), .Y(yn_t[0]));
  emtal_oai21_1   n0f (.A1(x_f[1]), .A2(x_f[2]), .B1(x_f[0]), .Y(yn_f[0]));
  emtal_nand2_1   y0f (.A(yn_f[0]), .B(yn_f[0]), .Y(y_f[0]));
  emtal_nand2_1   d0   (.A(yn_t[0]), .B(yn_f[0]), .Y(done[0]));
  emtal_th23w2s_1 z0t (.A(x_t[0]), .B(x_t[1]), .C(x_t[2]), .S(sleep), .Z(z_t[0]));
  emtal_th23w2s_1 z0f (.A(y_f[0]), .B(x_f[0]), .C(x_f[2]), .S(sleep), .Z(z_f[0]));

  // Slice 1: a = x1, b = x2, c = x3
  emtal_th23w2_1  y1t (.A(x_t[1]), .B(x_t[2]), .C(x_t[3]), .Z(y_t[1]));
  emtal_aoi21_1   n1t (.A1(x_t[2]), .A2(x_t[3]), .B1(x_t[1]), .Y(yn_t[1]));
  emtal_oai21_1   n1f (.A1(x_f[2]), .A2(x_f[3]), .B1(x_f[1]), .Y(yn_f[1]));
  emtal_nand2_1   y1f (.A(yn_f[1]), .B(yn_f[1]), .Y(y_f[1]));
  emtal_nand2_1   d1   (.A(yn_t[1]), .B(yn_f[1]), .Y(done[1]));
  emtal_th23w2s_1 z1t (.A(x_t[1]), .B(x_t[2]), .C(x_t[3]), .S(sleep), .Z(z_t[1]));
  emtal_th23w2s_1 z1f (.A(y_f[1]), .B(x_f[1]), .C(x_f[3]), .S(sleep), .Z(z_f[1]));

  // Slice 2: a = x2, b = x3, c = x0
  emtal_th23w2_1  y2t (.A(x_t[2]), .B(x_t[3]), .C(x_t[0]), .Z(y_t[2]));
  emtal_aoi21_1   n2t (.A1(x_t[3]), .A2(x_t[0]), .B1(x_t[2]), .Y(yn_t[2]));
  emtal_oai21_1   n2f (.A1(x_f[3]), .A2(x_f[0]), .B1(x_f[2]), .Y(yn_f[2]));
  emtal_nand2_1   y2f (.A(yn_f[2]), .B(yn_f[2]), .Y(y_f[2]));
  emtal_nand2_1   d2   (.A(yn_t[2]), .B(yn_f[2]), .Y(done[2]));
  emtal_th23w2s_1 z2t (.A(x_t[2]), .B(x_t[3]), .C(x_t[0]), .S(sleep), .Z(z_t[2]));
  emtal_th23w2s_1 z2f (.A(y_f[2]), .B(x_f[2]), .C(x_f[0]), .S(sleep), .Z(z_f[2]));

  // Slice 3: a = x3, b = x0, c = x1
  emtal_th23w2_1  y3t (.A(x_t[3]), .B(x_t[0]), .C(x_t[1]), .Z(y_t[3]));
  emtal_aoi21_1   n3t (.A1(x_t[0]), .A2(x_t[1]), .B1(x_t[3]), .Y(yn_t[3]));
  emtal_oai21_1   n3f (.A1(x_f[0]), .A2(x_f[1]), .B1(x_f[3]), .Y(yn_f[3]));
  emtal_nand2_1   y3f (.A(yn_f[3]), .B(yn_f[3]), .Y(y_f[3]));
  emtal_nand2_1   d3   (.A(yn_t[3]), .B(yn_f[3]), .Y(done[3]));
  emtal_th23w2s_1 z3t (.A(x_t[3]), .B(x_t[0]), .C(x_t[1]), .S(sleep), .Z(z_t[3]));
  emtal_th23w2s_1 z3f (.A(y_f[3]), .B(x_f[3]), .C(x_f[1]), .S(sleep), .Z(z_f[3]));

  // Slice 4: a = x0, b = x2, c = x3
  emtal_th23w2_1  y4t (.A(x_t[0]), .B(x_t[2]), .C(x_t[3]), .Z(y_t[4]));
  emtal_aoi21_1   n4t (.A1(x_t[2]), .A2(x_t[3]), .B1(x_t[0]), .Y(yn_t[4]));
  emtal_oai21_1   n4f (.A1(x_f[2]), .A2(x_f[3]), .B1(x_f[0]), .Y(yn_f[4]));
  emtal_nand2_1   y4f (.A(yn_f[4]), .B(yn_f[4]), .Y(y_f[4]));
  emtal_nand2_1   d4   (.A(yn_t[4]), .B(yn_f[4]), .Y(done[4]));
  emtal_th23w2s_1 z4t (.A(x_t[0]), .B(x_t[2]), .C(x_t[3]), .S(sleep), .Z(z_t[4]));
  emtal_th23w2s_1 z4f (.A(y_f[4]), .B(x_f[0]), .C(x_f[3]), .S(sleep), .Z(z_f[4]));

  // Slice 5: a = x1, b = x3, c = x0
  emtal_th23w2_1  y5t (.A(x_t[1]), .B(x_t[3]), .C(x_t[0]), .Z(y_t[5]));
  emtal_aoi21_1   n5t (.A1(x_t[3]), .A2(x_t[0]), .B1(x_t[1]), .Y(yn_t[5]));
  emtal_oai21_1   n5f (.A1(x_f[3]), .A2(x_f[0]), .B1(x_f[1]), .Y(yn_f[5]));
  emtal_nand2_1   y5f (.A(yn_f[5]), .B(yn_f[5]), .Y(y_f[5]));
  emtal_nand2_1   d5   (.A(yn_t[5]), .B(yn_f[5]), .Y(done[5]));
  emtal_th23w2s_1 z5t (.A(x_t[1]), .B(x_t[3]), .C(x_t[0]), .S(sleep), .Z(z_t[5]));
  emtal_th23w2s_1 z5f (.A(y_f[5]), .B(x_f[1]), .C(x_f[0]), .S(sleep), .Z(z_f[5]));
endmodule
