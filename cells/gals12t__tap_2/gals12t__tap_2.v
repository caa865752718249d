// ============================================================================
// gals12t__tap_2.v: well tap, no logic
// ============================================================================

`timescale 1ns / 1ps

module gals12t__tap_2 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
