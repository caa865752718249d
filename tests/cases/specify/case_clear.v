// ============================================================================
// case_clear.v: set by A, cleared by CLR, for the specify tests
// ============================================================================

`timescale 1ns / 1ps

module case_clear (A, CLR, Z);
  input  A;
  input  CLR;
  output Z;

  reg state;

  always @(A or CLR)
    state = ~CLR & (A | state);

  assign Z = state;
endmodule
