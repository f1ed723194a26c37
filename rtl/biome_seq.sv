// Start sequence, handover and tracking gain of the biome-pulse loop.

`timescale 1ps/1ps

module biome_seq (
  input  logic       clk,            // reference, acts on its falling edge
  input  logic       rst_n,
  input  logic       start,
  input  logic       start_locked,   // strap: band, VCTRL and trim come from outside
  input  logic       in_win,
  input  logic       early,
  input  logic       lose,           // loss of lock at this edge
  output logic       preset,
  output logic       ring_hold,
  output logic       inj_en,
  output logic       cp_mode,
  output logic [1:0] cp_gain,
  output logic [2:0] state,
  output logic       first_reversal, // decisions reversed for the first time since handover
  output logic       same_decision,  // injected-cycle decision equal to the one before
  output logic       slewing         // high gain again after a run of equal decisions
);

  // STATES
  localparam logic [2:0] HOLD    = 3'd0;  // ring held, VCTRL at VMID
  localparam logic [2:0] ACQUIRE = 3'd1;  // PFD drives VCTRL
  localparam logic [2:0] ENGAGE  = 3'd6;  // first injected edge, decision discarded, pump off
  localparam logic [2:0] PULL_IN = 3'd2;  // injecting, high gain until the first reversal
  localparam logic [2:0] TRACK   = 3'd3;  // injecting, low gain
  localparam logic [2:0] SLEW    = 3'd4;  // injecting, high gain until the next reversal
  localparam logic [2:0] START   = 3'd5;  // ring running, pump parked

  localparam logic [1:0] GAIN_OFF  = 2'b00;
  localparam logic [1:0] GAIN_LOW  = 2'b01;
  localparam logic [1:0] GAIN_HIGH = 2'b10;

  localparam int HOLD_CYCLES = 4;
  localparam int START_CYCLES = 2;
  localparam int WIN_CYCLES  = 4;
  localparam int SLEW_RUN    = 8;

  logic [2:0] state_next;
  logic [1:0] hold_count;
  logic       start_count;
  logic [1:0] win_count;
  logic       hold_done;
  logic       tracking_next;

  logic       decided;               // a decision has been taken since handover
  logic       last_early;
  logic [2:0] run_length;            // equal decisions in a row, less one
  logic       reversal;

  // DECISIONS
  // EARLY is held by the sampler's latch from the strobe after the rising edge,
  // so it is taken here without a synchroniser.
  assign reversal       = inj_en && decided && (early != last_early);
  assign same_decision  = inj_en && decided && (early == last_early);
  assign first_reversal = reversal && state == PULL_IN;
  assign slewing        = state == SLEW;

  // NEXT STATE
  assign hold_done = hold_count == 2'(HOLD_CYCLES - 1);

  always_comb begin
    state_next = state;
    case (state)
      HOLD:    if (start && hold_done) state_next = START;
      START:   if (start_count == 1'(START_CYCLES - 1)) state_next = ACQUIRE;
      ACQUIRE: if (in_win && win_count == 2'(WIN_CYCLES - 1)) state_next = ENGAGE;
      ENGAGE:  state_next = PULL_IN;
      PULL_IN: if (reversal) state_next = TRACK;
      TRACK:   if (same_decision && run_length == 3'(SLEW_RUN - 2)) state_next = SLEW;
      SLEW:    if (reversal) state_next = TRACK;
      default: state_next = HOLD;
    endcase

    if (lose) state_next = ACQUIRE;
  end

  assign tracking_next = state_next == ENGAGE || state_next == PULL_IN || state_next == TRACK ||
                         state_next == SLEW;

  // STATE AND COUNTERS
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= HOLD;
      hold_count  <= '0;
      start_count <= '0;
      win_count   <= '0;
    end else begin
      state <= state_next;

      if (state == HOLD && !hold_done) hold_count <= hold_count + 2'd1;

      if (state == START) start_count <= start_count + 1'd1;
      else start_count <= '0;

      if (state == ACQUIRE && in_win) win_count <= win_count + 2'd1;
      else win_count <= '0;
    end
  end

  // The decision read in ENGAGE is that of the first injected edge, which still
  // finds the ring's own edge where the PFD left it and so reads early whatever
  // the error. It is dropped, and the history starts with the second injected
  // edge. The history is cleared whenever injection stops.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decided    <= 1'b0;
      last_early <= 1'b0;
      run_length <= '0;
    end else if (!tracking_next) begin
      decided    <= 1'b0;
      run_length <= '0;
    end else if (inj_en && state != ENGAGE) begin
      decided    <= 1'b1;
      last_early <= early;
      if (same_decision && run_length != 3'(SLEW_RUN - 1)) run_length <= run_length + 3'd1;
      else if (!same_decision) run_length <= '0;
    end
  end

  // CONTROLS
  // Outputs are registered from the next state so that each changes exactly at
  // the falling edge. The pump is parked (tracking mode, no current) while the
  // ring is held, so with start_locked the filter keeps the voltage it was given.
  // It stays parked for START_CYCLES after the ring is released, because the PFD
  // has seen reference edges with no feedback and must first be cleared by FB.
  // It is parked again over the first injected edge, whose decision is dropped,
  // so the first pulse that moves C1 is that of the second injected edge.
  logic hold_q;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_q    <= 1'b1;
      ring_hold <= 1'b1;
      inj_en    <= 1'b0;
      cp_mode   <= 1'b1;
      cp_gain   <= GAIN_OFF;
    end else begin
      hold_q    <= state_next == HOLD;
      ring_hold <= state_next == HOLD;
      inj_en    <= tracking_next;
      cp_mode   <= state_next != ACQUIRE;
      case (state_next)
        HOLD, START, ENGAGE: cp_gain <= GAIN_OFF;
        TRACK:               cp_gain <= GAIN_LOW;
        default:             cp_gain <= GAIN_HIGH;
      endcase
    end
  end

  // start_locked is a strap and must not change out of reset, so gating the
  // register with it cannot glitch.
  assign preset = hold_q && !start_locked;

endmodule
