// ============================================================================
// case_other.v: buffer that the test Liberty file does not hold
// ============================================================================

`timescale 1ns / 1ps

module case_other (A, X);
  input  A;
  output X;

  assign X = A;
endmodule
