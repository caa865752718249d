// ============================================================================
// gals12t__inv_1.v: inverter, behavioural model
// ============================================================================

`timescale 1ns / 1ps

module gals12t__inv_1 (A, Y);
  input  A;
  output Y;

  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  assign Y = ~A;
endmodule
