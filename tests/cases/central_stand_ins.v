// ==============================================================================
// central_stand_ins.v : deliberate test bugs, broken th23w2_1 stand-ins
// ==============================================================================

// Both modules are deliberately wrong models of emtal_th23w2_1 that
// tests/test_central_sim.py puts into a copy of the central netlist. The
// testbench must fail on each.

// ------------------------------------------------------------------------------
// No reset network, so Z only sets and wakes at x
// ------------------------------------------------------------------------------

primitive stand_in_set_only_udp (Z, A, B, C);
  output Z;
  reg    Z;
  input  A, B, C;

  table
  // A  B  C : Z : Z+
     1  ?  ? : ? : 1 ;
     0  1  1 : ? : 1 ;
     0  0  0 : ? : - ;
     0  0  1 : ? : - ;
     0  1  0 : ? : - ;
  endtable
endprimitive

module stand_in_th23w2_set_only (A, B, C, VGND, VNB, VPB, VPWR, Z);
  input  A;
  input  B;
  input  C;
  input  VGND;
  input  VNB;
  input  VPB;
  input  VPWR;
  output Z;

  stand_in_set_only_udp state (Z, A, B, C);
endmodule

// ------------------------------------------------------------------------------
// No hold networks, so Z follows A | (B & C) at once
// ------------------------------------------------------------------------------

module stand_in_th23w2_static (A, B, C, VGND, VNB, VPB, VPWR, Z);
  input  A;
  input  B;
  input  C;
  input  VGND;
  input  VNB;
  input  VPB;
  input  VPWR;
  output Z;

  assign Z = A | (B & C);
endmodule
