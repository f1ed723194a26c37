// Start sequence, band search steps, handover and tracking gain of the biome-pulse loop.

`timescale 1ps/1ps

module biome_seq (
  input  logic       clk,             // reference, acts on its falling edge
  input  logic       rst_n,
  input  logic       enable,          // CTRL.ENABLE
  input  logic       start_locked,    // strap: band, VCTRL and trim come from outside
  input  logic       band_given,      // band from the BAND override, no search
  input  logic       in_win,
  input  logic       early,
  input  logic       lose,            // loss of lock at this edge
  input  logic       search_done,
  input  logic       search_stall,
  input  logic       search_fail,
  input  logic       withhold_next,   // trim: pump off over the next edge (R2)
  input  logic       withhold,        // trim: this edge's decision is R2's
  input  logic [1:0] gain_mode,       // CTRL.CP_GAIN
  output logic       preset,
  output logic       ring_hold,
  output logic       search,          // band search runs
  output logic       inj_en,
  output logic       cp_mode,
  output logic [1:0] cp_gain,
  output logic [3:0] state,
  output logic       band_fail,
  output logic       lock_fail,       // retries spent without LOCK
  output logic       leaving,         // this edge ends injection
  output logic       reversal,        // tracking decisions reversed at this edge
  output logic       first_reversal,  // the first reversal since handover
  output logic       same_decision,   // decision equal to the one before
  output logic       slewing,         // high gain again after a run of equal decisions
  output logic       steady,          // tracking at low gain
  output logic       acquiring,       // the PFD drives VCTRL
  output logic       pulling          // PULL_IN, injecting before the first reversal
);

  // STATES
  localparam logic [3:0] HOLD    = 4'd0;  // ring held, VCTRL at VMID
  localparam logic [3:0] ACQUIRE = 4'd1;  // PFD drives VCTRL
  localparam logic [3:0] PULL_IN = 4'd2;  // injecting, high gain until the first reversal
  localparam logic [3:0] TRACK   = 4'd3;  // injecting, low gain
  localparam logic [3:0] SLEW    = 4'd4;  // injecting, high gain until the next reversal
  localparam logic [3:0] START   = 4'd5;  // ring running, pump parked
  localparam logic [3:0] ENGAGE  = 4'd6;  // first injected edge, decision dropped, pump off
  localparam logic [3:0] SEARCH  = 4'd7;  // band search, VCTRL at VMID
  localparam logic [3:0] FAIL    = 4'd8;  // no band or no lock, VCTRL at VMID, until ENABLE falls
  localparam logic [3:0] SETTLE  = 4'd9;  // ring running, C1 settling to VMID

  localparam logic [1:0] GAIN_OFF  = 2'b00;
  localparam logic [1:0] GAIN_LOW  = 2'b01;
  localparam logic [1:0] GAIN_HIGH = 2'b10;

  localparam int HOLD_CYCLES   = 4;
  // PRESET settles C1 through the VMID divider with a time constant of about 90 ns at tt and
  // 130 ns at ss, so it is held 192 cycles (768 ns, 5.9 time constants at ss) before a count.
  localparam int PRESET_CYCLES = 192;
  localparam int START_CYCLES  = 2;
  localparam int WIN_CYCLES    = 4;
  localparam int SLEW_RUN      = 8;
  localparam int STALL_LIMIT   = 4;
  // One new start rides out a passing disturbance such as a supply step. A cause that
  // survives four starts in a row, such as a band the search misjudges or a dead pump half,
  // gives the same loss every time, so the loop stops in FAIL rather than restart forever.
  localparam int RETRY_LIMIT   = 4;

  logic [3:0] state_next;
  logic [1:0] hold_count;
  logic [7:0] preset_count;
  logic       start_count;
  logic [1:0] win_count;
  logic [1:0] stalls;
  logic [1:0] retries;                // losses of lock in a row without LOCK
  logic       retries_spent;
  logic       hold_done;
  logic       preset_done;
  logic       preset_next;
  logic       tracking_next;
  logic       searched;               // band search needed before the start

  logic       decided;                // a decision has been taken since handover
  logic       last_early;
  logic [2:0] run_length;             // equal decisions in a row, less one
  logic       counted;                // this edge's decision belongs to tracking

  // DECISIONS
  // EARLY is held by the sampler's latch from the strobe after the rising edge,
  // so it is taken here without a synchroniser. R2's decision is the trim's.
  assign counted        = inj_en && decided && !withhold;
  assign reversal       = counted && (early != last_early);
  assign same_decision  = counted && (early == last_early);
  assign first_reversal = reversal && state == PULL_IN;
  assign slewing        = state == SLEW;
  assign steady         = state == TRACK;
  assign acquiring      = state == ACQUIRE;
  assign pulling        = state == PULL_IN;
  assign leaving        = inj_en && !tracking_next;

  // NEXT STATE
  assign hold_done   = hold_count == 2'(HOLD_CYCLES - 1);
  assign preset_done = preset_count == 8'(PRESET_CYCLES);
  assign searched    = !start_locked && !band_given;

  assign retries_spent = lose && retries == 2'(RETRY_LIMIT - 1);

  always_comb begin
    state_next = state;
    case (state)
      HOLD:    if (enable && hold_done) state_next = start_locked ? START : SETTLE;
      SETTLE:  if (preset_done) state_next = searched ? SEARCH : START;
      SEARCH:  if (search_done) state_next = search_fail ? FAIL : START;
               else if (search_stall) state_next = stalls == 2'(STALL_LIMIT - 1) ? FAIL : HOLD;
      START:   if (start_count == 1'(START_CYCLES - 1)) state_next = ACQUIRE;
      ACQUIRE: if (in_win && win_count == 2'(WIN_CYCLES - 1)) state_next = ENGAGE;
      ENGAGE:  state_next = PULL_IN;
      PULL_IN: if (reversal) state_next = TRACK;
      TRACK:   if (same_decision && run_length == 3'(SLEW_RUN - 2)) state_next = SLEW;
      SLEW:    if (reversal) state_next = TRACK;
      FAIL:    ;
      default: state_next = HOLD;
    endcase

    if (lose) state_next = retries_spent ? FAIL : HOLD;
    if (!enable) state_next = HOLD;
  end

  assign tracking_next = state_next == ENGAGE || state_next == PULL_IN || state_next == TRACK ||
                         state_next == SLEW;
  assign preset_next   = state_next == HOLD || state_next == SETTLE || state_next == SEARCH ||
                         state_next == FAIL;

  // STATE AND COUNTERS
  // The preset count runs from the edge that asserts PRESET, through HOLD and SETTLE,
  // and is kept while PRESET stays asserted, so a restart after a stall does not wait again.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= HOLD;
      hold_count   <= '0;
      preset_count <= '0;
      start_count  <= '0;
      win_count    <= '0;
      stalls       <= '0;
      retries      <= '0;
      band_fail    <= 1'b0;
      lock_fail    <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != HOLD) hold_count <= '0;
      else if (state == HOLD && !hold_done) hold_count <= hold_count + 2'd1;

      if (!preset_next) preset_count <= '0;
      else if (!preset_done) preset_count <= preset_count + 8'd1;

      if (state == START) start_count <= start_count + 1'd1;
      else start_count <= '0;

      if (state == ACQUIRE && in_win) win_count <= win_count + 2'd1;
      else win_count <= '0;

      if (state == SEARCH && search_stall) stalls <= stalls + 2'd1;
      else if (state == SEARCH && search_done) stalls <= '0;
      else if (!enable) stalls <= '0;

      if (!enable || retries_spent) retries <= '0;
      else if (lose) retries <= retries + 2'd1;
      else if (first_reversal) retries <= '0;

      if (state == SEARCH && state_next == FAIL) band_fail <= 1'b1;
      else if (state_next == SEARCH || state_next == START) band_fail <= 1'b0;

      if (retries_spent && state_next == FAIL) lock_fail <= 1'b1;
      else if (state_next == SEARCH || state_next == START) lock_fail <= 1'b0;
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
    end else if (inj_en && state != ENGAGE && !withhold) begin
      decided    <= 1'b1;
      last_early <= early;
      if (same_decision && run_length != 3'(SLEW_RUN - 1)) run_length <= run_length + 3'd1;
      else if (!same_decision) run_length <= '0;
    end
  end

  // CONTROLS
  // Outputs are registered from the next state so that each changes exactly at
  // the falling edge. The pump is parked (tracking mode, no current) while the
  // ring is held or counted, so with start_locked the filter keeps the voltage it
  // was given. It stays parked for START_CYCLES after the count, because the PFD
  // has seen reference edges with no feedback and must first be cleared by FB.
  // It is parked again over the first injected edge, whose decision is dropped,
  // and over R2 of every trim reading.
  logic preset_q;
  logic [1:0] gain_next;

  always_comb begin
    case (state_next)
      HOLD, SETTLE, SEARCH, FAIL, START, ENGAGE: gain_next = GAIN_OFF;
      TRACK:                                     gain_next = GAIN_LOW;
      default:                                   gain_next = GAIN_HIGH;
    endcase

    if (tracking_next && gain_next != GAIN_OFF && gain_mode == GAIN_LOW) gain_next = GAIN_LOW;
    if (tracking_next && gain_next != GAIN_OFF && gain_mode == GAIN_HIGH) gain_next = GAIN_HIGH;
    if (withhold_next) gain_next = GAIN_OFF;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_q  <= 1'b1;
      ring_hold <= 1'b1;
      search    <= 1'b0;
      inj_en    <= 1'b0;
      cp_mode   <= 1'b1;
      cp_gain   <= GAIN_OFF;
    end else begin
      preset_q  <= preset_next;
      ring_hold <= state_next == HOLD;
      search    <= state_next == SEARCH;
      inj_en    <= tracking_next;
      cp_mode   <= state_next != ACQUIRE;
      cp_gain   <= gain_next;
    end
  end

  // start_locked is a strap and must not change out of reset, so gating the
  // register with it cannot glitch.
  assign preset = preset_q && !start_locked;

endmodule
