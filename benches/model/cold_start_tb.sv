// Cold start of the model from power-up to lock and a settled trim at the division ratio of +ndiv.

`timescale 1ps/1fs

module cold_start_tb;

  `include "power_up_env.svh"

  int divide = 16;

  initial begin
    if (!$value$plusargs("ndiv=%d", divide)) divide = 16;
    power_up(divide);
    run_to_lock();
    $display("ndiv = %0d", divide);
    report_lock();
    $display("assert_failures = %0d", model.assert_failures);
    $finish(0);
  end

endmodule
