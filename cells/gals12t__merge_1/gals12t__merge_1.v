// ============================================================================
// gals12t__merge_1.v: Merge element, behavioural model
// ============================================================================

`timescale 1ns / 1ps

module gals12t__merge_1 (A, B, Z);
  input  A;
  input  B;
  output Z;

  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  // a transition on either input is passed on as a transition of Z
  assign Z = A ^ B;
endmodule
