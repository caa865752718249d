// ============================================================================
// pipeline_tb.v: gate-level testbench of the pipeline's control path
// ============================================================================

`timescale 1ns / 1ps

module pipeline_tb;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  // The cell models carry no delays until the Liberty files exist, so the
  // Merge delay that bounds the request skew is given here. It is the slowest
  // of the four merge_1 arcs in doc/sizing.rst (A falling with B high), which
  // make sizing measured on the schematic at the typical corner only. The slow
  // and fast corners' delays are not in this testbench yet.
  parameter real MERGE_DELAY = 0.403;

  parameter      EVENTS      = 32;
  parameter      ORDERS      = 5;
  parameter      TURN_SEED   = 1966;
  parameter      DELAY_SEED  = 4051;
  parameter real CLEAR_WIDTH = 5.0;

  // A case that does not complete fails after QUIET_STEPS steps of STEP
  // without an event at a port, or after more than EVENT_LIMIT port events.
  // Both are counts of the simulation. A clean case has exactly 6 port events
  // for each event sent (192 for 32).
  parameter real STEP         = 1.0;
  parameter      QUIET_STEPS  = 100;
  parameter      SETTLE_STEPS = 5;
  parameter      EVENT_LIMIT  = 8 * EVENTS;

  localparam NOBODY = 2;

  // --------------------------------------------------------------------------
  // Pipeline
  // --------------------------------------------------------------------------

  reg        clr     = 1'b0;
  reg  [1:0] request = 2'b00;
  reg        out_ack = 1'b0;
  wire [1:0] acknowledge;
  wire       out_req;
  wire       parity;
  wire [1:0] id;

  pipeline dut (
    .clr     (clr),
    .req0    (request[0]),
    .req1    (request[1]),
    .out_ack (out_ack),
    .ack0    (acknowledge[0]),
    .ack1    (acknowledge[1]),
    .out_req (out_req),
    .parity  (parity),
    .id      (id)
  );

  // --------------------------------------------------------------------------
  // Scoreboard
  // --------------------------------------------------------------------------

  integer order_of [0:EVENTS-1];
  integer requests [0:1];
  integer toggles [0:1];
  real    last_change [0:1];

  integer turn, sent, acknowledged, delivered, consumed, port_events;
  integer out_rises, parity_toggles;
  integer turn_seed, delay_seed;
  reg     armed = 1'b0;
  string  reason;

  task fail(input string text);
    if (reason == "")
      reason = $sformatf("%s at %0.3f ns", text, $realtime);
  endtask

  task count_event;
    begin
      port_events = port_events + 1;
      if (port_events > EVENT_LIMIT)
        fail($sformatf("more than %0d port events", EVENT_LIMIT));
    end
  endtask

  // skew between the two requests
  task request_changed(input integer producer);
    real skew;
    begin
      count_event;
      skew = $realtime - last_change[1 - producer];
      if (^request[producer] === 1'bx)
        fail($sformatf("req%0d is unknown", producer));
      else if (skew < 2.0 * MERGE_DELAY)
        fail($sformatf("req%0d changed %0.3f ns after req%0d, under two Merge delays (%0.3f ns)",
                       producer, skew, 1 - producer, 2.0 * MERGE_DELAY));
      last_change[producer] = $realtime;
    end
  endtask

  // Each event sent allows one toggle of its own acknowledge and two of the
  // other producer's (busy, then free again), so a further toggle is one
  // without a request. The producers count an event before they send it.
  task acknowledge_changed(input integer producer);
    begin
      count_event;
      toggles[producer] = toggles[producer] + 1;
      if (^acknowledge[producer] === 1'bx)
        fail($sformatf("ack%0d is unknown", producer));
      else if (toggles[producer] > requests[producer] + 2 * requests[1 - producer])
        fail($sformatf("ack%0d toggled without a request", producer));
    end
  endtask

  always @(request[0])     if (armed) request_changed(0);
  always @(request[1])     if (armed) request_changed(1);
  always @(acknowledge[0]) if (armed) acknowledge_changed(0);
  always @(acknowledge[1]) if (armed) acknowledge_changed(1);

  always @(out_req)
    if (armed) begin
      count_event;
      if (^out_req === 1'bx)
        fail("out_req is unknown");
      else if (out_req === out_ack)
        fail($sformatf("out_req toggled again before out_ack, at event %0d", delivered + 1));
      else if (delivered >= sent)
        fail($sformatf("out_req gave event %0d with %0d sent", delivered + 1, sent));
      else
        delivered = delivered + 1;
    end

  // token parity: one toggle of the T flip-flop for each rising out_req
  always @(posedge out_req) if (armed) out_rises = out_rises + 1;
  always @(parity)          if (armed) parity_toggles = parity_toggles + 1;

  always @(out_ack)
    if (armed) begin
      count_event;
      consumed = consumed + 1;
    end

  always @(id)
    if (armed && id !== 2'b10)
      fail($sformatf("id is %b", id));

  // --------------------------------------------------------------------------
  // Producers and consumer
  // --------------------------------------------------------------------------

  function real pick_gap;
    integer choice;
    begin
      choice = {$random(delay_seed)} % 4;
      pick_gap = choice == 0 ? 1.0 : choice == 1 ? 1.5 : choice == 2 ? 2.5 : 4.0;
    end
  endfunction

  function real pick_delay;
    integer choice;
    begin
      choice = {$random(delay_seed)} % 5;
      pick_delay = choice == 0 ? 0.0 : choice == 1 ? 0.3 : choice == 2 ? 1.0 : choice == 3 ? 3.0 : 6.0;
    end
  endfunction

  // A producer sends only while it holds the turn and its request equals
  // its acknowledge, and passes the turn once its event is acknowledged.
  task automatic produce(input integer producer);
    integer event_index;
    forever begin
      wait (turn == producer);
      wait (acknowledge[producer] === request[producer]);
      #(pick_gap());

      event_index = sent;
      sent = sent + 1;
      requests[producer] = requests[producer] + 1;
      request[producer] = ~request[producer];

      wait (acknowledge[producer] === request[producer]);
      if (acknowledged != event_index)
        fail($sformatf("ack%0d answered event %0d while event %0d was open",
                       producer, event_index + 1, acknowledged + 1));
      acknowledged = acknowledged + 1;
      turn = sent < EVENTS ? order_of[sent] : NOBODY;
    end
  endtask

  task automatic consume;
    forever begin
      wait (^out_req !== 1'bx && out_req !== out_ack);
      #(pick_delay());
      out_ack = ~out_ack;
    end
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  function string order_name(input integer order);
    case (order)
      0:       order_name = "alternate";
      1:       order_name = "pairs";
      2:       order_name = "triples";
      3:       order_name = "three-one";
      default: order_name = "random";
    endcase
  endfunction

  function string level_name(input integer level);
    level_name = level == 0 ? "0" : level == 1 ? "1" : "x";
  endfunction

  task plan_order(input integer order);
    integer index;
    for (index = 0; index < EVENTS; index = index + 1)
      case (order)
        0:       order_of[index] = index % 2;
        1:       order_of[index] = index / 2 % 2;
        2:       order_of[index] = index / 3 % 2;
        3:       order_of[index] = index % 4 == 3 ? 0 : 1;
        default: order_of[index] = {$random(turn_seed)} % 2;
      endcase
  endtask

  task power_up(input integer first, input integer second);
    begin
      armed          = 1'b0;
      out_rises      = 0;
      parity_toggles = 0;
      clr     = 1'b0;
      request = 2'b00;
      out_ack = 1'b0;
      #(STEP);

      case (first)
        0:       dut.u_s1_join.state = 1'b0;
        1:       dut.u_s1_join.state = 1'b1;
        default: dut.u_s1_join.state = 1'bx;
      endcase
      case (second)
        0:       dut.u_s2_join.state = 1'b0;
        1:       dut.u_s2_join.state = 1'b1;
        default: dut.u_s2_join.state = 1'bx;
      endcase
      // the T flip-flop takes each power-up state over the nine cases
      case ((first + second) % 3)
        0:       dut.u_parity.state = 1'b0;
        1:       dut.u_parity.state = 1'b1;
        default: dut.u_parity.state = 1'bx;
      endcase
      clr = 1'b1;
      #(CLEAR_WIDTH);
      clr = 1'b0;
      #(STEP);
    end
  endtask

  task check_idle(input string when);
    if (^{acknowledge, out_req} === 1'bx || acknowledge !== request || out_req !== out_ack)
      fail($sformatf("not idle %s: req %b ack %b, out_req %b out_ack %b",
                     when, request, acknowledge, out_req, out_ack));
    else if (id !== 2'b10)
      fail($sformatf("id is %b %s", id, when));
    else if (parity !== out_rises % 2 || parity_toggles !== out_rises)
      fail($sformatf("parity %b toggled %0d times %s, after %0d rising out_req",
                     parity, parity_toggles, when, out_rises));
  endtask

  function complete;
    complete = acknowledged == EVENTS && consumed == EVENTS;
  endfunction

  task supervise;
    integer quiet, seen;
    begin
      quiet = 0;
      seen  = port_events;
      while (reason == "" && quiet < QUIET_STEPS && !(complete() && quiet >= SETTLE_STEPS)) begin
        #(STEP);
        if (port_events == seen)
          quiet = quiet + 1;
        else begin
          quiet = 0;
          seen  = port_events;
        end
      end
      if (reason == "" && !complete())
        fail($sformatf("stalled for %0d steps with %0d sent, %0d acknowledged, %0d out, %0d taken",
                       QUIET_STEPS, sent, acknowledged, delivered, consumed));
    end
  endtask

  task run_case(input integer first, input integer second, input integer order);
    integer producer;
    begin
      reason = "";
      plan_order(order);
      delay_seed = DELAY_SEED + 100 * (3 * first + second) + order;
      power_up(first, second);
      check_idle("after clear");

      for (producer = 0; producer < 2; producer = producer + 1) begin
        requests[producer]    = 0;
        toggles[producer]     = 0;
        last_change[producer] = -1.0e6;
      end
      sent         = 0;
      acknowledged = 0;
      delivered    = 0;
      consumed     = 0;
      port_events  = 0;
      turn         = order_of[0];

      if (reason == "") begin
        armed = 1'b1;
        fork
          produce(0);
          produce(1);
          consume;
        join_none
        supervise;
        disable fork;
        armed = 1'b0;
      end

      // totals
      if (reason == "" && delivered != EVENTS)
        fail($sformatf("%0d of %0d events left at out_req", delivered, EVENTS));
      for (producer = 0; producer < 2; producer = producer + 1)
        if (reason == "" && toggles[producer] != requests[producer] + 2 * requests[1 - producer])
          fail($sformatf("ack%0d toggled %0d times for %0d own and %0d other requests",
                         producer, toggles[producer], requests[producer], requests[1 - producer]));
      if (reason == "")
        check_idle("at the end");
    end
  endtask

  integer first, second, order, passed, failed;

  initial begin
    turn_seed = TURN_SEED;
    passed    = 0;
    failed    = 0;

    for (first = 0; first < 3; first = first + 1)
      for (second = 0; second < 3; second = second + 1)
        for (order = 0; order < ORDERS; order = order + 1) begin
          run_case(first, second, order);
          if (reason == "")
            passed = passed + 1;
          else begin
            failed = failed + 1;
            $display("FAIL power-up %s%s, order %s: %s",
                     level_name(first), level_name(second), order_name(order), reason);
          end
        end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
