// Lock from power-up at N = 16, then the output's rising edges over reference cycles in lock.

`timescale 1ps/1fs

module lock_tb;

  `include "power_up_env.svh"

  localparam int DIVIDE = 16;
  localparam int RECORDED = 72;             // reference cycles of edges written

  string path = "lock_edges.txt";
  int    file;
  int    edges = 0;
  bit    recording = 1'b0;
  bit    dropped = 1'b0;

  always @(posedge clk_out) if (recording) begin
    $fdisplay(file, "%.15e", $realtime * 1.0e-12);
    edges++;
  end

  always @(negedge lock) if (recording) dropped = 1'b1;

  initial begin
    void'($value$plusargs("edges=%s", path));
    power_up(DIVIDE);
    run_to_lock();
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
    $display("lock_dropped = %0d", dropped);
    $display("assert_failures = %0d", model.assert_failures);
    $finish(0);
  end

endmodule
