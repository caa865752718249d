// ============================================================================
// gals12t__fill_1.v: filler, no logic
// ============================================================================

`timescale 1ns / 1ps

module gals12t__fill_1 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
