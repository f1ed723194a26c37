// Reset test of biome_ctrl: no output may be unknown once reset is applied.

`timescale 1ps/1ps

module reset_tb;

  logic       ref_clk = 1'b1;
  logic       rst_n;
  logic       start = 1'b0;
  logic       start_locked = 1'b0;
  logic       in_win = 1'b0;
  logic       early = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [4:0] band_preset = 5'd16;
  logic [5:0] trim_preset = 6'd32;

  logic       preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0] cp_gain;
  logic [4:0] band;
  logic [5:0] trim;
  logic [2:0] state;

  int unknowns = 0;

  biome_ctrl dut (.*);

  always #2000 ref_clk = !ref_clk;

  // CHECK
  // Every output bit is sampled midway between edges; $countbits counts x and z.
  task automatic check(string phase);
    logic [23:0] outputs;
    int          count;
    outputs = {preset, ring_hold, inj_en, cp_mode, skip, cp_gain, lock, band, trim, state};
    count = $countbits(outputs, 1'bx, 1'bz);
    if (count > 0) $display("%0t ps %s: %0d unknown output bits (%b)", $time, phase, count, outputs);
    unknowns += count;
  endtask

  // STIMULUS
  initial begin
    rst_n = 1'b0;
    #1000 check("in reset");

    repeat (3) begin
      #4000 check("in reset");
    end

    rst_n = 1'b1;
    repeat (8) begin
      #4000 check("after reset");
    end

    start = 1'b1;
    repeat (8) begin
      #4000 check("after start");
    end

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0) $fatal(1, "outputs unknown after reset");
    $finish(0);
  end

endmodule
