// ============================================================================
// gals12t__tff_1.v: T flip-flop with clear, behavioural model
// ============================================================================

`timescale 1ns / 1ps

module gals12t__tff_1 (T, CLR, Q);
  input  T;
  input  CLR;
  output Q;

  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  // The state starts unknown and stays so until CLR is asserted, as the
  // transistors do. A testbench may set it to model power-up.
  reg state;

  always @(posedge T or posedge CLR)
    if (CLR)
      state <= 1'b0;
    else
      state <= ~state;

  assign Q = state;
endmodule
