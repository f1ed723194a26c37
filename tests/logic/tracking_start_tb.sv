// Entry into injection of the loop bench's logic for its transistor runs.

`timescale 1ps/1ps

module tracking_start_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b1;
  logic       start_locked = 1'b1;
  logic       in_win = 1'b1;
  logic       early = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [4:0] band_preset = 5'd8;
  logic [5:0] trim_preset = 6'd21;

  logic       preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0] cp_gain;
  logic [4:0] band;
  logic [5:0] trim;
  logic [2:0] state;

  int checks = 0;
  int failures = 0;

  biome_ctrl_tracking dut (.*);

  task automatic expect_outputs(string phase, logic [2:0] want_state, logic want_inj, logic want_lock,
                                logic [1:0] want_gain);
    checks += 1;
    if (state !== want_state || inj_en !== want_inj || lock !== want_lock || cp_gain !== want_gain ||
        ring_hold !== 1'b0) begin
      failures += 1;
      $display("%0t ps %s: state %0d inj_en %b lock %b cp_gain %b ring_hold %b", $time, phase, state, inj_en,
               lock, cp_gain, ring_hold);
    end
  endtask

  task automatic pulse(int period);
    ref_clk = 1'b1;
    #(period / 2) ref_clk = 1'b0;
    #(period / 2);
  endtask

  // HOLD AT 1 NS, AS IN THE TRANSISTOR RUN
  initial begin
    rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #500;
    for (int k = 0; k < 12 && ring_hold !== 1'b0; k++) pulse(1000);

    // FREE RUN WITH THE REFERENCE LOW
    #8000 expect_outputs("before the first placed edge", 3'd5, 1'b0, 1'b0, 2'b00);

    // PLACED EDGES
    pulse(4000);
    #100 expect_outputs("after the first placed edge", 3'd6, 1'b1, 1'b0, 2'b00);

    // The first injected decision disagrees with the next three, so a logic that
    // kept it would see a reversal and raise LOCK at the second injected edge.
    early = 1'b0;
    pulse(4000);
    #100 expect_outputs("after the first injected edge", 3'd2, 1'b1, 1'b0, 2'b10);
    early = 1'b1;
    for (int k = 0; k < 3; k++) begin
      pulse(4000);
      #100 expect_outputs("pulling in", 3'd2, 1'b1, 1'b0, 2'b10);
    end

    // FIRST REVERSAL
    early = 1'b0;
    pulse(4000);
    #100 expect_outputs("after the first reversal", 3'd3, 1'b1, 1'b1, 2'b01);
    for (int k = 0; k < 6; k++) begin
      early = k[0];
      pulse(4000);
      #100 expect_outputs("tracking", 3'd3, 1'b1, 1'b1, 2'b01);
    end

    $display("tracking_start_tb: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
