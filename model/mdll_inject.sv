// Stage 1's mux, which passes REF's edge in place of the ring's own while SEL is open.

`timescale 1ps/1fs

module mdll_inject
  import biome_params::*;
(
  input  logic ref_clk,
  input  logic sel,
  input  logic ring_hold,
  input  logic stage4,
  input  real  own4,                  // ps
  input  real  period,                // ps
  input  real  expected,              // own stage-1 edge that the ring heads for (ps)
  output logic clk_out = 1'b0,        // stage 1
  output logic injected = 1'b0,       // the last stage-1 edge was REF's
  output logic kick = 1'b0,           // toggles at each REF rise with SEL low
  output real  error = 0.0,           // last injected edge less the own edge it replaced (ps)
  output int   late_edges = 0         // edges whose place had passed when it was known
);

  localparam real PS = 1.0e12;

  real ref_shift = 0.0;               // s added to d_ref

  bit  ref_seen = 1'b0;               // REF rose in the present SEL
  bit  busy = 1'b0;                   // stage 4 rose and its stage-1 edge is not out yet
  bit  taken = 1'b0;                  // REF's edge went out ahead of stage 4's rise
  real ref_time;

  // REF
  always @(sel) ref_seen = 1'b0;

  always @(posedge ref_clk) begin
    if (sel) begin
      ref_seen = 1'b1;
      ref_time = $realtime;
    end else if (ring_hold !== 1'b1) begin
      kick = !kick;
    end
  end

  // STAGE-1 EDGE
  // The fall waits one delta so that the ring has taken this cycle's period first.
  task automatic launch(real place, bit from_ref);
    if (place < $realtime) begin
      late_edges++;
      place = $realtime;
    end
    #(place - $realtime);
    injected = from_ref;
    clk_out = 1'b1;
    #0;
    clk_out <= #(0.5 * period) 1'b0;
  endtask

  function automatic real injected_at(real own, real ref_rise);
    return own + INJECTION_GAIN * ((ref_rise + PS * (D_REF + ref_shift)) - own);
  endfunction

  // Releasing the start switches launches one edge.
  always @(negedge ring_hold) launch($realtime + PS * D_RING, 1'b0);

  // EARLY REF
  // REF early in the window can place its edge ahead of stage 4's own rise, so that
  // edge goes out from REF, placed against the own edge that the ring heads for.
  always @(posedge ref_clk) if (sel && ring_hold !== 1'b1 && !busy && !taken) begin : early_out
    real placed;
    placed = injected_at(expected, $realtime);
    if (placed < expected - PS * D_RING) begin
      taken = 1'b1;
      error = placed - expected;
      launch(placed, 1'b1);
    end
  end

  always @(posedge sel or posedge ring_hold) taken = 1'b0;

  // OWN EDGE
  // While SEL is open the ring half is off, so an own edge that finds no REF in the
  // window passes only when SEL closes. Stage 4's rise after an early REF edge is lost.
  always @(posedge stage4) if (ring_hold !== 1'b1) begin : edge_out
    real own, placed;
    own = own4 + PS * D_RING;
    if (taken) begin
      taken = 1'b0;
    end else begin
      busy = 1'b1;
      if (sel && !ref_seen) begin
        @(posedge ref_clk or negedge sel);
        if (sel) ref_time = $realtime;
        else if (own < $realtime) own = $realtime;
      end
      if (sel) begin
        placed = injected_at(own, ref_time);
        error = placed - own;
        launch(placed, 1'b1);
      end else begin
        launch(own, 1'b0);
      end
      busy = 1'b0;
    end
  end

endmodule
