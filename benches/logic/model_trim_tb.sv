// The background trim around the model: TRIM_FAIL past the top code, and the settled code with e and t_os of opposite signs.

`timescale 1ps/1fs

module model_trim_tb;

  localparam string NAME = "model_trim_tb";
  localparam int  TOP_CODE = 63;
  localparam int  RESET_CODE = 32;
  localparam int  STEPS_PAST = 3;           // trim steps from the top code to the null
  localparam real OFFSET = 4.0e-12;         // t_os, with e at the reset code as large the other way
  localparam int  WALK_CYCLES = 1500;
  localparam int  HOLD_CYCLES = 300;
  localparam int  SETTLE_CYCLES = 48;       // after a TRIM override, before the error is averaged
  localparam int  AVERAGED = 64;            // injected cycles

  `include "model_env.svh"

  function automatic real untrimmed(int code);
    return biome_params::D_REF - biome_params::D_RING - biome_params::strobe(code) + biome_params::FLIP;
  endfunction

  // t_os that puts the null STEPS_PAST steps of the top code's size past the top code
  function automatic real past_top();
    real step;
    step = biome_params::strobe(TOP_CODE) - biome_params::strobe(TOP_CODE - 1);
    return STEPS_PAST * step - untrimmed(TOP_CODE);
  endfunction

  // Mean injected-cycle error with the code held by the TRIM override (ps)
  task automatic error_at(int code, output real mean);
    int count;
    write(TRIM_REGISTER, {1'b1, 9'd0, 6'(code)});
    cycles(SETTLE_CYCLES);
    mean = 0.0;
    count = 0;
    while (count < AVERAGED) begin
      @(posedge clk_out);
      if (model.injected) begin
        mean += model.inject.error;
        count++;
      end
    end
    mean /= AVERAGED;
  endtask

  // The settled code must be within one code of the code whose error is least. The
  // error falls with the code, so a best code two or more away shows at the ends.
  task automatic best_code(string what);
    int  settled_code, best, low, high;
    real error, least, first, last;
    string table_text;
    settled_code = trim;
    low = settled_code - 2 < 0 ? 0 : settled_code - 2;
    high = settled_code + 2 > TOP_CODE ? TOP_CODE : settled_code + 2;
    best = low;
    table_text = "";
    least = 1.0e9;
    for (int code = low; code <= high; code++) begin
      error_at(code, error);
      if (code == low) first = error;
      last = error;
      if ((error < 0.0 ? -error : error) < least) begin
        least = error < 0.0 ? -error : error;
        best = code;
      end
      table_text = {table_text, $sformatf(" %0d:%.3f(%.3f)", code, error, PS * balance_error(code))};
    end
    $display("%s: settled on %0d, error by code, measured (from the delays) in ps:%s", what, settled_code, table_text);
    check(best >= settled_code - 1 && best <= settled_code + 1,
          $sformatf("%s: trim settled on %0d, the model's best code is %0d", what, settled_code, best));
    check(first > last, $sformatf("%s: the error falls as the code rises", what));
    check(losses == 0 && lock === 1'b1, $sformatf("%s: LOCK held while the codes were measured", what));
  endtask

  // CASES
  // The null is moved with t_os. A d_ref moved as far places the injected edge so late
  // that the next select window opens after REF, and the loop loses lock in PULL_IN.
  // The null is kept a few steps past the top code, because PULL_IN starts at the reset
  // code and must cover the error from there to the null within its decision limit.
  task automatic trim_fail(string what, real flip, int given_band);
    logic [15:0] status;
    int waited;
    restart(given_band);
    model.sampler.flip_shift = flip;
    wait_lock(LOCK_CYCLES, 1'b0);
    check(lock_held() && losses == 0, $sformatf("%s: LOCK before the trim runs out (%s)", what, history));

    waited = 0;
    while (!(ctrl.trim_fail === 1'b1) && waited < WALK_CYCLES) begin
      @(negedge ref_clk);
      waited++;
    end
    cycles(2);
    check(ctrl.trim_fail === 1'b1 && trim == TOP_CODE,
          $sformatf("%s: TRIM_FAIL at code %0d within %0d cycles of LOCK, code %0d", what, TOP_CODE, WALK_CYCLES, trim));

    cycles(HOLD_CYCLES);
    read(STATUS, status);
    check(status[5] === 1'b1 && status[4] === 1'b1 && status[7:6] === 2'b00 &&
          (status[3:0] === TRACK || status[3:0] === SLEW),
          $sformatf("%s: STATUS %h shows TRIM_FAIL with LOCK in tracking", what, status));
    check(losses == 0 && lock_falls == 0 && trim == TOP_CODE,
          $sformatf("%s: the code held at the end without a loss of lock, %0d losses", what, losses));
    no_model_asserts(what);
    $display("%s: TRIM_FAIL at code %0d, e at the top code %.2f ps, PULL_IN %0d decisions", what, trim,
             PS * balance_error(TOP_CODE), pull_decisions);
  endtask

  task automatic opposite(string what, real offset, int given_band);
    restart(given_band);
    model.sampler.flip_shift = offset;
    model.inject.ref_shift = -2.0 * offset - untrimmed(RESET_CODE);
    check(balance_error(RESET_CODE) * offset < 0.0,
          $sformatf("%s: e %.2f ps and t_os %.2f ps of opposite signs", what, PS * balance_error(RESET_CODE), PS * offset));
    locked(what);
    best_code(what);
    no_model_asserts(what);
  endtask

  initial begin
    int found;

    restart();
    locked("no offset");
    found = band;
    best_code("no offset");

    trim_fail("t_os past the top code", past_top(), found);
    opposite("t_os +4 ps, e -4 ps", OFFSET, found);
    opposite("t_os -4 ps, e +4 ps", -OFFSET, found);
    finish(NAME);
  end

endmodule
