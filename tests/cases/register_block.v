// ==============================================================================
// register_block.v : product rail, NCL and MTNCL registers, as OpenROAD writes them
// ==============================================================================
module top (a, ncl_ki, mt_sleep, p_t, p_f, ncl_q_t, ncl_q_f, ncl_ko, mt_q_t, mt_q_f, mt_ko, p_null, VGND, VPWR);
 input a;
 input ncl_ki;
 input mt_sleep;
 output [0:0] p_t;
 output [0:0] p_f;
 output [0:0] ncl_q_t;
 output [0:0] ncl_q_f;
 output ncl_ko;
 output mt_q_t;
 output mt_q_f;
 output mt_ko;
 output p_null;
 inout VGND;
 inout VPWR;

 wire low;
 wire tree;
 wire \array/n1 ;

 emtal_inv_1 \array/g0  (.A(a),
    .Y(p_t[0]));
 emtal_inv_1 \array/g1  (.A(p_t[0]),
    .Y(p_f[0]));
 emtal_nor2_1 null0 (.A(p_t[0]),
    .B(p_f[0]),
    .Y(p_null));
 emtal_th22_1 ncl_t0 (.A(p_t[0]),
    .B(ncl_ki),
    .Z(ncl_q_t[0]));
 emtal_th22_1 ncl_f0 (.A(p_f[0]),
    .B(ncl_ki),
    .Z(ncl_q_f[0]));
 emtal_nor2_1 ncl_n0 (.A(ncl_q_t[0]),
    .B(ncl_q_f[0]),
    .Y(ncl_ko));
 emtal_tie mt_tie (.LO(low));
 emtal_buf_2 mt_buf (.A(mt_sleep),
    .X(tree));
 emtal_th23w2s_1 mt_t (.A(p_t[0]),
    .B(low),
    .C(low),
    .S(tree),
    .Z(mt_q_t));
 emtal_th23w2s_1 mt_f (.A(p_f[0]),
    .B(low),
    .C(low),
    .S(tree),
    .Z(mt_q_f));
 emtal_nor2_1 mt_c (.A(mt_q_t),
    .B(mt_q_f),
    .Y(mt_ko));
 emtal_tap TAP_0 ();
endmodule
