// Lock flag and loss-of-lock detection of the biome-pulse loop.

`timescale 1ps/1ps

module biome_lock (
  input  logic clk,             // reference, acts on its falling edge
  input  logic rst_n,
  input  logic in_win,
  input  logic vc_hi,           // range monitor, asynchronous
  input  logic vc_lo,
  input  logic tracking,        // injection on
  input  logic acquiring,       // ACQUIRE, the PFD drives VCTRL
  input  logic pulling,         // PULL_IN
  input  logic [1:0] gain,      // CP_GAIN of the pulse just decided
  input  logic leaving,         // injection ends at this edge
  input  logic trim_step,       // the trim code moved at this edge
  input  logic reversal,
  input  logic first_reversal,
  input  logic same_decision,
  input  logic slewing,
  output logic lose,
  output logic lock
);

  // A 1% supply step moves the ring's span by about 44 ps, which the weakest
  // decision gain (0.38 ps) follows in 116 decisions, so the run is 128 long.
  localparam int RUN_LIMIT = 128;
  // The PFD settles in about 1 us (250 cycles at 250 MHz), so ACQUIRE is given 1024 cycles.
  localparam int ACQUIRE_LIMIT = 1024;
  // The handover excursion, up to about 11 ps, takes about 30 decisions at the weakest
  // high-gain step of 0.38 ps, so PULL_IN is given twice that. With CTRL.CP_GAIN at low
  // only, PULL_IN steps a quarter as far and is given four times as many.
  localparam int PULL_LIMIT     = 64;
  localparam int PULL_LIMIT_LOW = 256;

  localparam logic [1:0] GAIN_LOW = 2'b01;

  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic [6:0] misses;           // IN_WIN low at each of the last 7 edges
  logic [6:0] run_count;        // equal decisions in SLEW, less one
  logic [9:0] acquire_count;    // cycles in ACQUIRE, less one
  logic [7:0] pull_count;       // equal decisions in PULL_IN, less one
  logic [7:0] pull_last;
  logic       armed;            // a reversal since injection began or the trim last stepped
  logic       lose_window;
  logic       lose_run;
  logic       lose_range;
  logic       lose_acquire;
  logic       lose_pull;

  // RANGE MONITOR SYNC
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_sync <= '0;
      low_sync  <= '0;
    end else begin
      high_sync <= {high_sync[0], vc_hi};
      low_sync  <= {low_sync[0], vc_lo};
    end
  end

  // LOSS OF LOCK
  // The run of equal decisions counts only once the decisions have reversed since
  // the handover or the last trim step, because both leave a pull-in of their own.
  // ACQUIRE and PULL_IN end on success only, so each has a limit of its own.
  assign lose_window  = tracking && !in_win && |misses;
  assign lose_run     = slewing && armed && same_decision && run_count == 7'(RUN_LIMIT - 1);
  assign lose_range   = (tracking || acquiring) && (high_sync[1] || low_sync[1]);
  assign lose_acquire = acquiring && acquire_count == 10'(ACQUIRE_LIMIT - 1);
  assign pull_last    = gain == GAIN_LOW ? 8'(PULL_LIMIT_LOW - 1) : 8'(PULL_LIMIT - 1);
  assign lose_pull    = pulling && same_decision && pull_count >= pull_last;
  assign lose         = lose_window || lose_run || lose_range || lose_acquire || lose_pull;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      misses        <= '0;
      run_count     <= '0;
      armed         <= 1'b0;
      acquire_count <= '0;
      pull_count    <= '0;
    end else begin
      if (tracking && !lose) misses <= {misses[5:0], !in_win};
      else misses <= '0;

      if (slewing && armed && same_decision && !lose) run_count <= run_count + 7'd1;
      else if (!slewing || reversal || !armed || lose) run_count <= '0;

      if (!tracking || trim_step || lose) armed <= 1'b0;
      else if (reversal) armed <= 1'b1;

      if (acquiring && !lose) acquire_count <= acquire_count + 10'd1;
      else acquire_count <= '0;

      if (pulling && same_decision && !lose) pull_count <= pull_count + 8'd1;
      else if (!pulling || lose) pull_count <= '0;
    end
  end

  // LOCK FLAG
  // Lock is declared with the drop to low gain, once the decisions first reverse
  // after handover, and holds until injection ends.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) lock <= 1'b0;
    else if (lose || leaving) lock <= 1'b0;
    else if (first_reversal) lock <= 1'b1;
  end

endmodule
