// ============================================================================
// transfer.v: timed model of the planned Transfer element (cases S1, S2)
// ============================================================================
// RUN = INIT xor Qd, where Qd is the internal T flip-flop's output through a
// 1.5 ns delay line. The flip-flop's input stage is an inertial delay of
// 0.1 ns, so it misses a RUN low time shorter than that. DONE follows RUN by
// 0.5 ns and toggles COMPLETE 0.4 ns later. RULE = 1 adds the rules of the
// review: COMPLETE waits until RUN has fallen and the flip-flop can toggle
// again, and RUN is gated by !CLR.

`timescale 1ns / 1ps

module transfer;
  parameter RULE = 0;
  parameter CASE = 1;      // 1: INIT straight from COMPLETE, 2: CLR from INIT = Q = 1
  parameter WIDTH = RULE ? 2.5 : 0.6;

  reg  init = 0, clear = 0;
  reg  q = 0, qd = 0, done = 0, complete = 0, armed = 1;
  wire run_raw = init ^ qd;
  wire run = RULE ? run_raw & ~clear : run_raw;
  wire seen;

  // internal T flip-flop with its input stage
  assign #0.1 seen = run;
  always @(posedge seen) if (!clear) q <= ~q;
  always @(posedge clear) q <= 0;
  always @(q) qd <= #1.5 q;

  // RUN is ready for the next INIT once it has been low for the input stage
  always @(run) begin
    armed = 0;
    if (!run) #0.2 armed = !run;
  end

  // timed domain and the completion flip-flop
  always @(posedge run) begin
    #0.5 done = 1;
    #0.2 done = 0;
  end
  always @(posedge done) begin
    #0.4;
    if (RULE) wait (armed);
    if (!clear) complete = ~complete;
  end
  always @(posedge clear) complete = 0;

  integer runs = 0, tokens = 0, stuck = 0, phantom = 0, index;
  always @(posedge run) runs = runs + 1;

  initial begin
    if (CASE == 1) begin
      // the requester toggles INIT 0.65 ns after each COMPLETE, which leaves
      // RUN low for 50 ps before Qd rises
      for (index = 0; index < 8; index = index + 1) begin
        init = ~init;
        fork : wait_complete
          begin @(complete); tokens = tokens + 1; disable wait_complete; end
          begin #20; stuck = 1; disable wait_complete; end
        join
        if (stuck) index = 8;
        #0.65;
      end
    end else begin
      // one token leaves the stage at INIT = Q = Qd = 1, then CLR; the rule
      // gives CLR a least width over the delay line and the DONE path
      init = 1;
      @(complete);
      #5;
      runs = 0;
      clear = 1;
      #0.2 init = 0;
      #(WIDTH - 0.2) clear = 0;
      #10;
      phantom = complete;
    end
    #5;
    $display("tokens = %0d stuck = %0d run = %0d phantom = %0d clear_runs = %0d",
             tokens, stuck, run, phantom, CASE == 2 ? runs : 0);
    $finish;
  end
endmodule
