// Strobed comparator deciding whether the ring's own stage-4 edge led the strobe.

`timescale 1ps/1fs

module mdll_sampler
  import biome_params::*;
(
  input  logic ref_clk,
  input  logic stb,
  input  logic inj_en,
  input  logic skip,
  input  real  own4,                  // ps
  input  real  period,                // ps
  output logic early = 1'b0,
  output logic reading = 1'b0         // this edge is R2, the one after a skipped edge
);

  localparam real PS = 1.0e12;

  real flip_shift = 0.0;              // s added to flip

  bit skipped = 1'b0;

  always @(posedge ref_clk) begin
    reading = skipped;
    skipped = inj_en && skip;
  end

  // DECISION
  // Stage 4 reads high at the flip point for half a period after its rise. At R2 the
  // span's own kick and its missing long first cycle are taken out and r2_offset put in,
  // so the reading's offset from the injected-cycle error is the measured one alone.
  always @(posedge stb) begin
    real lead;
    bit  decision;
    lead = $realtime - own4 - PS * (FLIP + flip_shift);
    if (reading) lead += PS * (R2_OFFSET - FIRST_CYCLE + KICK);
    decision = lead > 0.0 && lead < 0.5 * period;
    early <= #(PS * DECISION_DELAY) decision;
  end

endmodule
