// Lock from power-up at N = 16, then the output's rising edges over reference cycles in lock.

`timescale 1ps/1fs

module lock_tb;

  `include "power_up_env.svh"

  localparam int DIVIDE = 16;
  localparam int RECORDED = 72;             // reference cycles of edges written
  localparam int REBALANCED = 48;           // reference cycles from a held trim code to the record

  string path = "lock_edges.txt";
  int    file;
  int    edges = 0;
  bit    recording = 1'b0;
  bit    dropped = 1'b0;
  real   shift_ps = 0.0;                    // sampler flip point moved, to settle on a given error
  int    hold_trim = -1;                    // code held through the TRIM register once locked
  real   error_low = 1.0e9, error_high = -1.0e9;
  real   error_sum = 0.0;
  int    errors = 0;

  always @(posedge clk_out) if (recording) begin
    $fdisplay(file, "%.15e", $realtime * 1.0e-12);
    edges++;
    if (model.injected) begin
      error_sum += model.inject.error;
      errors++;
      if (model.inject.error < error_low) error_low = model.inject.error;
      if (model.inject.error > error_high) error_high = model.inject.error;
    end
  end

  always @(negedge lock) if (recording) dropped = 1'b1;

  initial begin
    void'($value$plusargs("edges=%s", path));
    if ($value$plusargs("flip_shift_ps=%f", shift_ps)) model.sampler.flip_shift = shift_ps * 1.0e-12;
    void'($value$plusargs("hold_trim=%d", hold_trim));
    power_up(DIVIDE);
    run_to_lock();
    if (lock_held() && hold_trim >= 0) begin
      write(TRIM, 16'h8000 | 16'(hold_trim));
      repeat (REBALANCED) @(posedge ref_clk);
    end
    if (lock_held()) begin
      file = $fopen(path, "w");
      @(posedge ref_clk);
      recording = 1'b1;
      repeat (RECORDED) @(posedge ref_clk);
      recording = 1'b0;
      $fclose(file);
    end
    report_lock();
    $display("edges_written = %0d", edges);
    $display("flip_shift_ps = %.4f", shift_ps);
    $display("hold_trim = %0d", hold_trim);
    if (errors > 0) begin
      $display("mean_error_ps = %.4f", error_sum / errors);
      $display("error_spread_ps = %.4f", error_high - error_low);
    end else begin
      $display("mean_error_ps = nan");
      $display("error_spread_ps = nan");
    end
    $display("lock_dropped = %0d", dropped);
    $display("assert_failures = %0d", model.assert_failures);
    $finish(0);
  end

endmodule
