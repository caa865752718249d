// ============================================================================
// case_xor.v: exclusive-or model for the specify tests
// ============================================================================

`timescale 1ns / 1ps

module case_xor (A, B, Z);
  input  A;
  input  B;
  output Z;

  assign Z = A ^ B;
endmodule
