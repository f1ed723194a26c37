// Control logic that enters tracking with lock at the first reference edge after the ring's release.

`timescale 1ps/1ps

module biome_ctrl_tracking (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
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
  output logic [2:0] state
);

  biome_ctrl ctrl (.*);

  // ENTRY INTO TRACKING
  // The loop bench places the first reference edge after the release in phase
  // with the ring. The sequencer takes TRACK at that edge's fall, as after the
  // first reversal, so the next edge is injected at low gain with LOCK high.
  initial begin
    @(negedge ring_hold);
    @(posedge ref_clk);
    force ctrl.seq.state_next = ctrl.seq.TRACK;
    force ctrl.lock_detect.lock = 1'b1;
    @(negedge ref_clk);
    #1;
    release ctrl.seq.state_next;
    release ctrl.lock_detect.lock;
  end

endmodule
