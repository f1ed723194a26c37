// 15 ps of injected-cycle error added at the handover from acquisition to tracking, with the logic closed around the model.

`timescale 1ps/1fs

module model_handover_tb;

  localparam string NAME = "model_handover_tb";
  localparam real STEP = 15.0e-12;
  localparam int  RUN_CYCLES = 600;

  `include "model_env.svh"

  // The step lands on REF's path as INJ_EN rises, so the first decision that counts
  // already sees it.
  task automatic handover_step(string what, real step, int given_band);
    restart(given_band);
    wait (inj_en === 1'b1);
    model.inject.ref_shift = step;
    cycles(1);
    check(state === PULL_IN || state === TRACK, $sformatf("%s: injecting after the step", what));

    cycles(RUN_CYCLES);
    check(lock_rises == 1 && lock_falls == 0 && losses == 0 && lock_held(),
          $sformatf("%s: LOCK rose once and held, %0d rises, %0d losses (%s)", what, lock_rises, losses, history));
    check(entered(PULL_IN) == 1 && pull_decisions < PULL_LIMIT,
          $sformatf("%s: one PULL_IN of %0d decisions, under %0d", what, pull_decisions, PULL_LIMIT));
    check(state === TRACK || state === SLEW, $sformatf("%s: tracking at the end", what));
    no_model_asserts(what);
    $display("%s: PULL_IN %0d decisions, LOCK at %.3f us, trim %0d, last error %.3f ps", what, pull_decisions,
             last_rise / 1e6, trim, model.inject.error);
  endtask

  initial begin
    int found;

    restart();
    wait_state(START, PRESET_CYCLES + SEARCH_CYCLES + 20, "band search");
    found = band;
    handover_step("15 ps late", STEP, found);
    handover_step("15 ps early", -STEP, found);
    finish(NAME);
  end

endmodule
