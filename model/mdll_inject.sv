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
  output logic clk_out = 1'b0,        // stage 1
  output logic injected = 1'b0,       // the last stage-1 edge was REF's
  output logic kick = 1'b0,           // toggles at each REF rise with SEL low
  output real  error = 0.0,           // last injected edge less the own edge it replaced (ps)
  output int   late_edges = 0         // edges whose place had passed when it was known
);

  localparam real PS = 1.0e12;

  real ref_shift = 0.0;               // s added to d_ref

  bit  ref_seen = 1'b0;               // REF rose in the present SEL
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
  task automatic launch(real place, bit from_ref);
    if (place < $realtime) begin
      late_edges++;
      place = $realtime;
    end
    #(place - $realtime);
    injected = from_ref;
    clk_out = 1'b1;
    clk_out <= #(0.5 * period) 1'b0;
  endtask

  // Releasing the start switches launches one edge.
  always @(negedge ring_hold) launch($realtime + PS * D_RING, 1'b0);

  // While SEL is open the ring half is off, so an own edge that finds no REF in the
  // window passes only when SEL closes.
  always @(posedge stage4) if (ring_hold !== 1'b1) begin : edge_out
    real own, placed;
    bit  from_ref;
    own = own4 + PS * D_RING;
    from_ref = 1'b0;
    if (sel) begin
      if (ref_seen) begin
        from_ref = 1'b1;
      end else begin
        @(posedge ref_clk or negedge sel);
        if (sel && ref_clk) begin
          from_ref = 1'b1;
          ref_time = $realtime;
        end
      end
    end
    if (from_ref) begin
      placed = own + INJECTION_GAIN * ((ref_time + PS * (D_REF + ref_shift)) - own);
      error = placed - own;
      launch(placed, 1'b1);
    end else begin
      launch(own, 1'b0);
    end
  end

endmodule
