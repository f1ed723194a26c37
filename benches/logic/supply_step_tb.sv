// A 1% supply step in lock at the weakest decision gain, followed in SLEW without loss of lock.

`timescale 1ps/1ps

module supply_step_tb;

  localparam string NAME = "supply_step_tb";
  localparam int RUN_LIMIT = 128;
  localparam real STEP = 44.0;        // ps of span error from a 1% supply step
  localparam real WEAKEST_HIGH = 0.38;  // ps a decision at high gain, R and C high at ff
  localparam real WEAKEST_LOW = 0.095;

  `include "ctrl_env.svh"

  int losses = 0;
  int slew_run = 0;
  int longest_slew = 0;
  logic last_inj = 1'b0;
  logic [3:0] last_state = HOLD;

  always @(negedge ref_clk) begin
    #(SETTLE - 1);
    if (rst_n === 1'b1) begin
      if (last_inj === 1'b1 && inj_en === 1'b0) losses++;
      if (state === SLEW) slew_run++;
      else slew_run = 0;
      if (slew_run > longest_slew) longest_slew = slew_run;
      check(state !== SLEW || cp_gain === GAIN_HIGH, "high gain in SLEW");
    end
    last_inj = inj_en;
    last_state = state;
  end

  task automatic locked();
    bank(1.6, 0.045);
    advance = 2.0;
    high_step = WEAKEST_HIGH;
    low_step = WEAKEST_LOW;
    reset();
    losses = 0;
    write(BAND, 16'h800a);
    write(CTRL, control(1'b1, 16, 1'b0));
    wait_state(TRACK, 300, "lock");
    cycles(40);
    longest_slew = 0;
  endtask

  task automatic supply_step(real size, int settle);
    @(posedge ref_clk) #(STROBE_DELAY / 2);
    advance += size;
    cycles(settle);
  endtask

  // CASES
  task automatic step_followed(real size);
    $display("step of %0.1f ps", size);
    locked();
    supply_step(size, 200);
    check(losses == 0 && lock === 1'b1 && state === TRACK,
          $sformatf("%0.1f ps followed without loss of lock, state %0d", size, state));
    check(longest_slew > 100 && longest_slew < RUN_LIMIT,
          $sformatf("SLEW ran %0d cycles, under the run of %0d", longest_slew, RUN_LIMIT));
    $display("step of %0.1f ps: SLEW ran %0d cycles", size, longest_slew);
  endtask

  task automatic step_lost(real size);
    $display("step of %0.1f ps", size);
    locked();
    supply_step(size, 200);
    check(losses == 1 && longest_slew == RUN_LIMIT,
          $sformatf("%0.1f ps lost after %0d SLEW cycles", size, longest_slew));
  endtask

  initial begin
    step_followed(STEP);
    step_followed(-STEP);
    step_lost(1.5 * STEP);
    finish();
  end

endmodule
