// Handover with a real reversal at the fourth injected edge.

`timescale 1ps/1ps

module reversal_tb;

  localparam int CYCLES = 240;
  localparam int EDGES  = 24;
  localparam int REVERSAL_EDGE = 4;

  `include "handover_env.svh"

  // DECISIONS
  // Early up to the reversal, then dither about lock.
  function automatic logic decision(int handover, int index);
    if (index < REVERSAL_EDGE) return 1'b1;
    return (index - REVERSAL_EDGE) % 2 == 1;
  endfunction

  function automatic logic window(int handover, int index);
    return 1'b1;
  endfunction

  // CASE CHECKS
  // The reversal is read at the falling edge after the fourth injected edge, and
  // the gain steps down for the pulse of the fifth.
  task automatic injected_edge();
    if (injected > 1 && injected <= REVERSAL_EDGE)
      check(cp_mode === 1'b1 && cp_gain === GAIN_HIGH, "high gain up to the reversal");
    if (injected > REVERSAL_EDGE)
      check(cp_mode === 1'b1 && cp_gain === GAIN_LOW, "low gain after the reversal");
  endtask

  task automatic falling_edge();
    if (!inj_en || injected == 0)
      check(lock === 1'b0, "LOCK low before the first decision");
    else if (injected < REVERSAL_EDGE)
      check(lock === 1'b0 && state === PULL_IN, "PULL_IN without LOCK before the reversal");
    else
      check(lock === 1'b1 && state === TRACK && cp_gain === GAIN_LOW, "LOCK and TRACK at low gain");
  endtask

  task automatic final_checks();
    check(handovers == 1, $sformatf("one handover, saw %0d", handovers));
    check(injected >= EDGES, $sformatf("%0d injected edges, saw %0d", EDGES, injected));
    check(lock_rises == 1 && lock_edge == REVERSAL_EDGE,
          $sformatf("LOCK rises once at injected edge %0d, saw %0d rises, the last at edge %0d",
                    REVERSAL_EDGE, lock_rises, lock_edge));
  endtask

endmodule
