// ============================================================================
// producers.v: two 2-phase producers merged into stage 1 (review case S3)
// ============================================================================
// Stage 1 is idealised: it toggles COMPLETE 2 ns after each transition of the
// merged request. OWN = 0 gives both producers COMPLETE as acknowledge, as the
// plan's block does; OWN = 1 gives each COMPLETE xor the other's request.

`timescale 1ns / 1ps

module producers;
  parameter OWN    = 0;
  parameter TOKENS = 16;

  reg  request_a = 0, request_b = 0;
  reg  complete = 0;
  wire merged = request_a ^ request_b;
  wire ack_a  = OWN ? complete ^ request_b : complete;
  wire ack_b  = OWN ? complete ^ request_a : complete;

  integer sent = 0, taken = 0, early = 0, index;

  // stage 1
  always @(merged) if ($time > 0) complete <= #2 ~complete;
  always @(complete) if ($time > 0) taken = taken + 1;

  // one token of producer B (or A): toggle the request, wait for the
  // acknowledge to match it; the short wait lets stage 1's count settle
  task send(input producer_b);
    begin
      if (producer_b) request_b = ~request_b;
      else request_a = ~request_a;
      sent = sent + 1;
      wait (producer_b ? ack_b == request_b : ack_a == request_a);
      #0.01;
      if (taken < sent) early = early + 1;
      #0.5;
    end
  endtask

  // producers take turns
  initial begin
    #1;
    for (index = 0; index < TOKENS; index = index + 1) begin
      send(0);
      send(1);
    end
    #10;
    $display("sent = %0d taken = %0d early = %0d", sent, taken, early);
    $finish;
  end
endmodule
