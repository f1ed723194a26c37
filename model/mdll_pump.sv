// Charge pump, from the PFD into VCTRL in acquisition and from the sampler into C1 in tracking.

`timescale 1ps/1fs

module mdll_pump
  import biome_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       pb,
  input  logic       early,
  input  logic       cp_mode,         // 1 for tracking
  input  logic [1:0] cp_gain,
  input  logic       bias_ready,
  output real        into_vctrl = 0.0,  // A
  output real        into_c1 = 0.0      // A
);

  real push_scale = 1.0;              // raising VCTRL
  real pull_scale = 1.0;

  // ACQUISITION
  always @(up or dn or cp_mode or bias_ready or push_scale or pull_scale) begin
    if (cp_mode === 1'b0 && bias_ready)
      into_vctrl = (up ? ICP_ACQUIRE_UP * push_scale : 0.0) - (dn ? ICP_ACQUIRE_DOWN * pull_scale : 0.0);
    else
      into_vctrl = 0.0;
  end

  // TRACKING
  // An early decision means the ring runs fast, so its pulse pulls C1 down.
  always @(posedge pb) begin
    if (cp_mode === 1'b1 && bias_ready) begin
      if (cp_gain[1]) into_c1 = early ? -ICP_TRACK_HIGH_PULL * pull_scale : ICP_TRACK_HIGH_PUSH * push_scale;
      else if (cp_gain[0]) into_c1 = early ? -ICP_TRACK_LOW_PULL * pull_scale : ICP_TRACK_LOW_PUSH * push_scale;
    end
  end

  always @(negedge pb) into_c1 = 0.0;

endmodule
