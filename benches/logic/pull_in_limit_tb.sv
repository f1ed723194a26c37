// PULL_IN's limit of equal decisions with a pump half that never moves C1, the retries and LOCK_FAIL.

`timescale 1ps/1ps

module pull_in_limit_tb;

  localparam int CYCLES = 1700;
  localparam int PULL_LIMIT = 64;
  localparam int PULL_LIMIT_LOW = 256;
  localparam int RETRY_LIMIT = 4;

  `include "handover_env.svh"

  // DECISIONS
  // The pump half that answers an early decision is dead, so C1 never moves, IN_WIN
  // stays high and every injected edge reads early.
  function automatic logic decision(int handover, int index);
    return 1'b1;
  endfunction

  function automatic logic window(int handover, int index);
    return 1'b1;
  endfunction

  // LOSS LOG
  // The first injected decision is dropped and the second starts the history, so a
  // loss read after injected edge k ends a run of k - 2 equal decisions.
  bit low_gain = 1'b0;                // CTRL.CP_GAIN at low only
  int losses = 0;
  int fails = 0;
  logic was_injecting = 1'b0;
  logic [3:0] last_state = HOLD;

  task automatic read_status(output logic [15:0] data);
    @(negedge ref_clk) #SETTLE;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = 4'h2;
    @(negedge ref_clk) #SETTLE;
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    @(negedge ref_clk) #SETTLE;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic status_is(logic [3:0] want_state, logic want_lock_fail, int want_count, string what);
    logic [15:0] data;
    read_status(data);
    check(data[3:0] === want_state && data[7] === want_lock_fail && data[6:4] === 3'b000 &&
          data[15:8] === 8'(want_count),
          $sformatf("%s: STATUS %h, want state %0d, LOCK_FAIL %b, LOSS_COUNT %0d", what, data, want_state,
                    want_lock_fail, want_count));
  endtask

  // CASE CHECKS
  task automatic injected_edge();
    if (injected > 1)
      check(cp_mode === 1'b1 && cp_gain === (low_gain ? GAIN_LOW : GAIN_HIGH),
            "PULL_IN's gain after the first edge");
  endtask

  task automatic falling_edge();
    int limit;
    limit = low_gain ? PULL_LIMIT_LOW : PULL_LIMIT;
    check(lock === 1'b0, "LOCK low");
    if (inj_en && injected > 0)
      check(state === PULL_IN && injected - 2 < limit,
            $sformatf("PULL_IN only until the limit, %0d equal decisions read", injected - 2));
    if (was_injecting && !inj_en) begin
      losses++;
      check(injected - 2 == limit, $sformatf("loss %0d after %0d equal decisions, want %0d", losses, injected - 2,
                                             limit));
      check((state === HOLD || state === FAIL) && preset === 1'b1 && skip === 1'b0 && cp_gain === GAIN_OFF,
            "a loss in PULL_IN returns to PRESET with the pump parked");
      $display("loss %0d at cycle %0d after %0d equal decisions, state %s", losses, cycle, injected - 2,
               state_name(state));
    end
    if (state === FAIL && last_state !== FAIL) fails++;
    was_injecting = inj_en;
    last_state = state;
  endtask

  task automatic final_checks();
    check(losses == RETRY_LIMIT + 1 && fails == 1,
          $sformatf("%0d losses and FAIL once, saw %0d losses and %0d FAIL", RETRY_LIMIT + 1, losses, fails));
    status_is(SETTLE_STATE, 1'b0, RETRY_LIMIT + 1, "five losses counted, PRESET settling again");
  endtask

  // RETRIES
  // Four losses in a row at high gain end in FAIL with LOCK_FAIL. Once ENABLE has
  // been cleared and set again with CP_GAIN at low only, PULL_IN runs 256 decisions.
  initial begin
    wait (losses == RETRY_LIMIT);
    #1;
    check(state === FAIL, $sformatf("FAIL after %0d losses in a row, state %s", RETRY_LIMIT, state_name(state)));
    status_is(FAIL, 1'b1, RETRY_LIMIT, "LOCK_FAIL after the retries");
    repeat (300) @(negedge ref_clk);
    #SETTLE;
    check(state === FAIL && preset === 1'b1 && inj_en === 1'b0 && handovers == RETRY_LIMIT,
          "FAIL held with PRESET until ENABLE falls");
    write(4'h0, 16'h0020);
    low_gain = 1'b1;
    write(4'h0, 16'h00a1);
    wait (inj_en === 1'b1);
    #1;
    status_is(PULL_IN, 1'b0, RETRY_LIMIT, "LOCK_FAIL cleared by the new start");
  end

endmodule
