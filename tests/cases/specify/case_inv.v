// ============================================================================
// case_inv.v: inverter model for the specify tests
// ============================================================================

`timescale 1ns / 1ps

module case_inv (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
