// ============================================================================
// case_tff.v: toggle with a clear, for the specify tests
// ============================================================================

`timescale 1ns / 1ps

module case_tff (T, CLR, Q);
  input  T;
  input  CLR;
  output Q;

  reg state;

  always @(posedge T or posedge CLR)
    if (CLR)
      state <= 1'b0;
    else
      state <= ~state;

  assign Q = state;
endmodule
