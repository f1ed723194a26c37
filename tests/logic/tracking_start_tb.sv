// Entry into injection of the loop bench's logic for its transistor runs.

`timescale 1ps/1ps

module tracking_start_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb = 1'b0;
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
  logic [3:0] state;

  int checks = 0;
  int falls;
  int failures = 0;

  biome_ctrl_tracking dut (.*);

  task automatic expect_outputs(string phase, logic [3:0] want_state, logic want_inj, logic want_lock,
                                logic [1:0] want_gain);
    checks += 1;
    if (state !== want_state || inj_en !== want_inj || lock !== want_lock || cp_gain !== want_gain ||
        ring_hold !== 1'b0 || skip !== 1'b0) begin
      failures += 1;
      $display("%0t ps %s: state %0d inj_en %b lock %b cp_gain %b ring_hold %b skip %b", $time, phase, state,
               inj_en, lock, cp_gain, ring_hold, skip);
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
    for (falls = 0; falls < 12 && ring_hold !== 1'b0; falls++) pulse(1000);
    checks += 1;
    if (falls != 6) begin
      failures += 1;
      $display("RING_HOLD fell after %0d reference falls, the loop bench's reference has 6", falls);
    end

    // FREE RUN WITH THE REFERENCE LOW
    #8000 expect_outputs("before the first placed edge", 4'd5, 1'b0, 1'b0, 2'b00);

    // PLACED EDGES
    pulse(4000);
    #100 expect_outputs("after the first placed edge", 4'd6, 1'b1, 1'b0, 2'b00);

    // The first injected decision disagrees with the next three, so a logic that
    // kept it would see a reversal and raise LOCK at the second injected edge.
    early = 1'b0;
    pulse(4000);
    #100 expect_outputs("after the first injected edge", 4'd2, 1'b1, 1'b0, 2'b10);
    early = 1'b1;
    for (int k = 0; k < 3; k++) begin
      pulse(4000);
      #100 expect_outputs("pulling in", 4'd2, 1'b1, 1'b0, 2'b10);
    end

    // FIRST REVERSAL
    early = 1'b0;
    pulse(4000);
    #100 expect_outputs("after the first reversal", 4'd3, 1'b1, 1'b1, 2'b01);
    // Dither long enough that a trim left running would have skipped an edge.
    for (int k = 0; k < 24; k++) begin
      early = k[0];
      pulse(4000);
      #100 expect_outputs("tracking", 4'd3, 1'b1, 1'b1, 2'b01);
    end

    // The codes follow the bench's presets and the trim never skips.
    checks += 1;
    if (band !== band_preset || trim !== trim_preset || skip !== 1'b0 || preset !== 1'b0) begin
      failures += 1;
      $display("band %0d trim %0d skip %b preset %b against the presets %0d and %0d", band, trim, skip, preset,
               band_preset, trim_preset);
    end

    $display("tracking_start_tb: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
