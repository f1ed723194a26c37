// Control logic that hands over to injection at the first reference edge after the ring's release.

`timescale 1ps/1ps

module biome_ctrl_tracking (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       start_locked,
  input  logic       in_win,
  input  logic       early,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [4:0] band_preset,
  input  logic [5:0] trim_preset,
  output logic       preset,
  output logic       ring_hold,
  output logic       inj_en,
  output logic       cp_mode,
  output logic       skip,
  output logic [1:0] cp_gain,
  output logic       lock,
  output logic [4:0] band,
  output logic [5:0] trim,
  output logic [3:0] state
);

  biome_ctrl_bench bench (.*);

  // ENTRY INTO INJECTION
  // The loop bench places the first reference edge after the release in phase
  // with FB, where the PFD would leave the ring. The sequencer takes ENGAGE at
  // that edge's fall as after four IN_WIN cycles, so the first injected decision
  // is dropped and its pulse withheld as in the product, and PULL_IN follows at
  // high gain with LOCK low until the decisions first reverse.
  // The force is released at the falling edge itself, ahead of the state
  // register's update, so that the update wakes the next-state logic. Released
  // later, state_next would keep ENGAGE until some other input moved.
  initial begin
    @(negedge ring_hold);
    @(posedge ref_clk);
    force bench.ctrl.seq.state_next = bench.ctrl.seq.ENGAGE;
    @(negedge ref_clk);
    release bench.ctrl.seq.state_next;
  end

endmodule
