// ==============================================================================
// mult4_top.v : mult4 block, registers and monitors, structural
// ==============================================================================
//
// The dual-rail array, mult4_array_dual, is written by flow/dual_rail.py from
// rtl/mult4.v (make mult4). The threshold gates hold no initial value, so a
// NULL wave (operands low, ncl_ki low, mt_sleep high) must come first.

module mult4 (
  input  wire [3:0] a_t,
  input  wire [3:0] a_f,
  input  wire [3:0] b_t,
  input  wire [3:0] b_f,
  output wire [7:0] p_t,
  output wire [7:0] p_f,
  output wire       p_done,
  output wire       p_null,
  input  wire       ncl_ki,
  output wire [1:0] ncl_q_t,
  output wire [1:0] ncl_q_f,
  output wire       ncl_ko,
  input  wire       mt_sleep,
  output wire       mt_q_t,
  output wire       mt_q_f,
  output wire       mt_ko
);

  // ------------------------------------------------------------------------------
  // Array
  // ------------------------------------------------------------------------------

  mult4_array_dual array (
    .a_t (a_t),
    .a_f (a_f),
    .b_t (b_t),
    .b_f (b_f),
    .p_t (p_t),
    .p_f (p_f)
  );

  // ------------------------------------------------------------------------------
  // NCL register on product bits 1 and 0
  // ------------------------------------------------------------------------------

  wire [1:0] ncl_null;

  emtal_th22_1 ncl_t0 (.A(p_t[0]), .B(ncl_ki), .Z(ncl_q_t[0]));
  emtal_th22_1 ncl_f0 (.A(p_f[0]), .B(ncl_ki), .Z(ncl_q_f[0]));
  emtal_th22_1 ncl_t1 (.A(p_t[1]), .B(ncl_ki), .Z(ncl_q_t[1]));
  emtal_th22_1 ncl_f1 (.A(p_f[1]), .B(ncl_ki), .Z(ncl_q_f[1]));

  emtal_nor2_1 ncl_n0 (.A(ncl_q_t[0]), .B(ncl_q_f[0]), .Y(ncl_null[0]));
  emtal_nor2_1 ncl_n1 (.A(ncl_q_t[1]), .B(ncl_q_f[1]), .Y(ncl_null[1]));
  emtal_th22_1 ncl_c  (.A(ncl_null[0]), .B(ncl_null[1]), .Z(ncl_ko));

  // ------------------------------------------------------------------------------
  // MTNCL register on product bit 2
  // ------------------------------------------------------------------------------

  wire low;
  wire mt_sleep_tree;

  emtal_tie       mt_tie (.HI(), .LO(low));
  emtal_buf_2     mt_buf (.A(mt_sleep), .X(mt_sleep_tree));
  emtal_th23w2s_1 mt_t   (.A(p_t[2]), .B(low), .C(low), .S(mt_sleep_tree), .Z(mt_q_t));
  emtal_th23w2s_1 mt_f   (.A(p_f[2]), .B(low), .C(low), .S(mt_sleep_tree), .Z(mt_q_f));
  emtal_nor2_1    mt_c   (.A(mt_q_t), .B(mt_q_f), .Y(mt_ko));

  // ------------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------------

  wire [7:0] bit_null;       // both rails low
  wire [3:0] pair_busy;      // low when both bits of the pair carry DATA
  wire [3:0] pair_some;      // a rail of the pair is high
  wire [1:0] half_done;
  wire [1:0] half_null;
  wire       done_n;
  wire       null_n;

  emtal_nor2_1 null0 (.A(p_t[0]), .B(p_f[0]), .Y(bit_null[0]));
  emtal_nor2_1 null1 (.A(p_t[1]), .B(p_f[1]), .Y(bit_null[1]));
  emtal_nor2_1 null2 (.A(p_t[2]), .B(p_f[2]), .Y(bit_null[2]));
  emtal_nor2_1 null3 (.A(p_t[3]), .B(p_f[3]), .Y(bit_null[3]));
  emtal_nor2_1 null4 (.A(p_t[4]), .B(p_f[4]), .Y(bit_null[4]));
  emtal_nor2_1 null5 (.A(p_t[5]), .B(p_f[5]), .Y(bit_null[5]));
  emtal_nor2_1 null6 (.A(p_t[6]), .B(p_f[6]), .Y(bit_null[6]));
  emtal_nor2_1 null7 (.A(p_t[7]), .B(p_f[7]), .Y(bit_null[7]));

  // p_done: the aoi21_1 over an odd bit's rails and their NOR is t ^ f, its
  // DATA flag, and the oai21_1 takes it with the even bit's rail pair.
  wire [3:0] odd_data;

  emtal_aoi21_1 data1 (.A1(p_t[1]), .A2(p_f[1]), .B1(bit_null[1]), .Y(odd_data[0]));
  emtal_aoi21_1 data3 (.A1(p_t[3]), .A2(p_f[3]), .B1(bit_null[3]), .Y(odd_data[1]));
  emtal_aoi21_1 data5 (.A1(p_t[5]), .A2(p_f[5]), .B1(bit_null[5]), .Y(odd_data[2]));
  emtal_aoi21_1 data7 (.A1(p_t[7]), .A2(p_f[7]), .B1(bit_null[7]), .Y(odd_data[3]));

  emtal_oai21_1 busy0 (.A1(p_t[0]), .A2(p_f[0]), .B1(odd_data[0]), .Y(pair_busy[0]));
  emtal_oai21_1 busy1 (.A1(p_t[2]), .A2(p_f[2]), .B1(odd_data[1]), .Y(pair_busy[1]));
  emtal_oai21_1 busy2 (.A1(p_t[4]), .A2(p_f[4]), .B1(odd_data[2]), .Y(pair_busy[2]));
  emtal_oai21_1 busy3 (.A1(p_t[6]), .A2(p_f[6]), .B1(odd_data[3]), .Y(pair_busy[3]));

  emtal_nor2_1  done0 (.A(pair_busy[0]), .B(pair_busy[1]), .Y(half_done[0]));
  emtal_nor2_1  done1 (.A(pair_busy[2]), .B(pair_busy[3]), .Y(half_done[1]));
  emtal_nand2_1 done2 (.A(half_done[0]), .B(half_done[1]), .Y(done_n));
  emtal_inv_1   done3 (.A(done_n), .Y(p_done));

  // p_null
  emtal_nand2_1 some0 (.A(bit_null[0]), .B(bit_null[1]), .Y(pair_some[0]));
  emtal_nand2_1 some1 (.A(bit_null[2]), .B(bit_null[3]), .Y(pair_some[1]));
  emtal_nand2_1 some2 (.A(bit_null[4]), .B(bit_null[5]), .Y(pair_some[2]));
  emtal_nand2_1 some3 (.A(bit_null[6]), .B(bit_null[7]), .Y(pair_some[3]));

  emtal_nor2_1  empty0 (.A(pair_some[0]), .B(pair_some[1]), .Y(half_null[0]));
  emtal_nor2_1  empty1 (.A(pair_some[2]), .B(pair_some[3]), .Y(half_null[1]));
  emtal_nand2_1 empty2 (.A(half_null[0]), .B(half_null[1]), .Y(null_n));
  emtal_inv_1   empty3 (.A(null_n), .Y(p_null));
endmodule
