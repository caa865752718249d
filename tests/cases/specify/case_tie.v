// ============================================================================
// case_tie.v: constant high for the specify tests
// ============================================================================

`timescale 1ns / 1ps

module case_tie (HI);
  output HI;

  assign HI = 1'b1;
endmodule
