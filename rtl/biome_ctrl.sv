// Control logic of the biome-pulse MDLL, clocked on the falling edge of the reference.

`timescale 1ps/1ps

module biome_ctrl (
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

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       lose;
  logic       first_reversal;
  logic       same_decision;
  logic       slewing;

  // RESET
  // Asserted at once, released on the second falling edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // SEQUENCER
  biome_seq seq (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .start          (start),
    .start_locked   (start_locked),
    .in_win         (in_win),
    .early          (early),
    .lose           (lose),
    .preset         (preset),
    .ring_hold      (ring_hold),
    .inj_en         (inj_en),
    .cp_mode        (cp_mode),
    .cp_gain        (cp_gain),
    .state          (state),
    .first_reversal (first_reversal),
    .same_decision  (same_decision),
    .slewing        (slewing)
  );

  // LOCK DETECTION
  biome_lock lock_detect (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .in_win         (in_win),
    .vc_hi          (vc_hi),
    .vc_lo          (vc_lo),
    .tracking       (inj_en),
    .first_reversal (first_reversal),
    .same_decision  (same_decision),
    .slewing        (slewing),
    .lose           (lose),
    .lock           (lock)
  );

  // STATIC CODES
  assign band = band_preset;
  assign trim = trim_preset;
  assign skip = 1'b0;

endmodule
