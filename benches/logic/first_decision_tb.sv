// Handover whose first injected decision reads early and every later one late.

`timescale 1ps/1ps

module first_decision_tb;

  localparam int CYCLES = 240;
  localparam int EDGES  = 24;

  `include "handover_env.svh"

  // DECISIONS
  function automatic logic decision(int handover, int index);
    return index == 1;
  endfunction

  function automatic logic window(int handover, int index);
    return 1'b1;
  endfunction

  // CASE CHECKS
  // Every decision the logic keeps is late, so nothing may reverse: the state
  // stays in PULL_IN at high gain and LOCK never rises.
  task automatic injected_edge();
    if (injected > 1)
      check(cp_mode === 1'b1 && cp_gain === GAIN_HIGH, "high gain after the first injected edge");
  endtask

  task automatic falling_edge();
    check(lock === 1'b0, "LOCK low");
    if (inj_en && injected > 0) check(state === PULL_IN && cp_gain === GAIN_HIGH, "PULL_IN at high gain");
  endtask

  task automatic final_checks();
    check(handovers == 1, $sformatf("one handover, saw %0d", handovers));
    check(injected >= EDGES, $sformatf("%0d injected edges, saw %0d", EDGES, injected));
    check(lock_rises == 0, $sformatf("no LOCK, saw %0d rises", lock_rises));
  endtask

endmodule
