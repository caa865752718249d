// ============================================================================
// pipeline.v: control path of the two-stage transfer pipeline
// ============================================================================

`timescale 1ns / 1ps

module pipeline (clr, req0, req1, out_ack, ack0, ack1, out_req, parity, id);
  input        clr;
  input        req0;
  input        req1;
  input        out_ack;
  output       ack0;
  output       ack1;
  output       out_req;
  output       parity;
  output [1:0] id;

  wire request;
  wire bundle_a, bundle_b, s1_req;
  wire s1_event, s1_ack, s2_req, s2_ackb;
  wire s2_event, s2_ack, s3_ackb;

  // ---------------------------------------------------------------------------
  // Request input
  // ---------------------------------------------------------------------------

  gals12t__merge_1 u_merge (.A(req0), .B(req1), .Z(request));

  // each producer is acknowledged by the stage's acknowledge xor the other request
  gals12t__merge_1 u_ack0 (.A(s1_ack), .B(req1), .Z(ack0));
  gals12t__merge_1 u_ack1 (.A(s1_ack), .B(req0), .Z(ack1));

  // input bundling delay
  gals12t__inv_1 u_bundle_a (.A(request),  .Y(bundle_a));
  gals12t__inv_1 u_bundle_b (.A(bundle_a), .Y(bundle_b));
  gals12t__buf_2 u_bundle_c (.A(bundle_b), .X(s1_req));

  // ---------------------------------------------------------------------------
  // Stage 1
  // ---------------------------------------------------------------------------

  gals12t__inv_1        u_s1_ackb (.A(s2_ack), .Y(s2_ackb));
  gals12t__rendezvous_1 u_s1_join (.A(s1_req), .B(s2_ackb), .CLR(clr), .Z(s1_event));

  // the Transfer element will sit between the join and the fork
  gals12t__branch_1     u_s1_fork (.A(s1_event), .X1(s1_ack), .X2(s2_req));

  // ---------------------------------------------------------------------------
  // Stage 2
  // ---------------------------------------------------------------------------

  gals12t__inv_1        u_s2_ackb (.A(out_ack), .Y(s3_ackb));
  gals12t__rendezvous_1 u_s2_join (.A(s2_req), .B(s3_ackb), .CLR(clr), .Z(s2_event));
  gals12t__branch_1     u_s2_fork (.A(s2_event), .X1(s2_ack), .X2(out_req));

  // ---------------------------------------------------------------------------
  // Token parity
  // ---------------------------------------------------------------------------

  // toggles on every rising edge of out_req, that is on every second token
  gals12t__tff_1 u_parity (.T(out_req), .CLR(clr), .Q(parity));

  // ---------------------------------------------------------------------------
  // Block code
  // ---------------------------------------------------------------------------

  // id = 2'b10 marks the control path without data registers
  gals12t__tie_1 u_id (.HI(id[1]), .LO(id[0]));
endmodule
