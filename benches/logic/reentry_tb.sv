// Lock, loss of lock by two IN_WIN misses, and a second handover whose first decision reads early.

`timescale 1ps/1ps

module reentry_tb;

  localparam int CYCLES = 480;
  localparam int EDGES  = 20;
  localparam int REVERSAL_EDGE = 3;
  localparam int MISS_EDGE = 6;

  `include "handover_env.svh"

  int preset_after_loss = 0;

  // DECISIONS
  // The first handover locks at the reversal and dithers, the second reads early
  // at its first injected edge and late from then on.
  function automatic logic decision(int handover, int index);
    if (handover > 1) return index == 1;
    if (index < REVERSAL_EDGE) return 1'b1;
    return (index - REVERSAL_EDGE) % 2 == 1;
  endfunction

  function automatic logic window(int handover, int index);
    return !(handover == 1 && (index == MISS_EDGE || index == MISS_EDGE + 1));
  endfunction

  // CASE CHECKS
  task automatic injected_edge();
    if (handovers > 1 && injected > 1)
      check(cp_mode === 1'b1 && cp_gain === GAIN_HIGH, "high gain after the first edge of the second handover");
  endtask

  task automatic falling_edge();
    if (handovers == 1 && !inj_en) begin
      check(lock === 1'b0, "LOCK low after the misses");
      check(state === HOLD || state === SETTLE_STATE || state === START || state === ACQUIRE,
            "a new start after the misses, with no band search while the band is given");
      check(preset === (state === HOLD || state === SETTLE_STATE), "PRESET held until START");
      if (preset === 1'b1) preset_after_loss++;
    end
    if (handovers > 1)
      check(lock === 1'b0, "LOCK low after the loss");
    if (handovers > 1 && inj_en && injected > 0)
      check(state === PULL_IN && cp_gain === GAIN_HIGH, "PULL_IN at high gain after the second handover");
  endtask

  task automatic final_checks();
    check(preset_after_loss >= 192, $sformatf("PRESET held 192 cycles after the loss, saw %0d", preset_after_loss));
    check(handovers == 2, $sformatf("two handovers, saw %0d", handovers));
    check(injected >= EDGES, $sformatf("%0d injected edges in the second handover, saw %0d", EDGES, injected));
    check(lock_rises == 1 && lock_handover == 1 && lock_edge == REVERSAL_EDGE,
          $sformatf("LOCK rises once, at edge %0d of the first handover, saw %0d rises, the last at %0d of %0d",
                    REVERSAL_EDGE, lock_rises, lock_edge, lock_handover));
  endtask

endmodule
