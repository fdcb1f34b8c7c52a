// ==============================================================================
// mult4_stand_ins.v : deliberate test bug, a th22_1 stand-in without reset
// ==============================================================================

// A deliberately wrong model of emtal_th22_1 that tests/test_mult4_sim.py puts
// into a copy of the mult4 netlist. Z only sets and wakes at x, so the
// testbench must fail at its first NULL wave.

primitive stand_in_th22_set_only_udp (Z, A, B);
  output Z;
  reg    Z;
  input  A, B;

  table
  // A  B : Z : Z+
     1  1 : ? : 1 ;
     0  0 : ? : - ;
     0  1 : ? : - ;
     1  0 : ? : - ;
  endtable
endprimitive

module stand_in_th22_set_only (A, B, VGND, VNB, VPB, VPWR, Z);
  input  A;
  input  B;
  input  VGND;
  input  VNB;
  input  VPB;
  input  VPWR;
  output Z;

  stand_in_th22_set_only_udp state (Z, A, B);
endmodule
