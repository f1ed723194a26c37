// Capacitor band search by successive approximation on counts of FB edges.

`timescale 1ps/1ps

module biome_band #(
  parameter int FAIL_MARGIN = 32          // counts off target that VCTRL still covers from its preset
) (
  input  logic        clk,       // reference, acts on its falling edge
  input  logic        rst_n,
  input  logic        run,       // a rise starts a search from the top, low stops it
  input  logic [11:0] fb_count,  // from biome_fb_count
  output logic [4:0]  band,      // code under test, then the chosen band
  output logic        done,      // one cycle: the search ended and band holds its choice
  output logic        stall,     // one cycle: a count was zero and the search stopped
  output logic        fail       // with done: no band in the bank (BAND_FAIL)
);

  // WINDOWS
  localparam int COARSE_WINDOW = 32;
  localparam int FINE_WINDOW   = 256;
  localparam int COARSE_STEPS  = 2;       // bits 4 and 3 on the coarse window
  localparam int SETTLE        = 4;       // ring settling and the count's crossing
  // The counter's FB side leaves reset at the second FB edge after the ring's first
  // start, 5 cycles at 0.4 times the reference rate, and its count crosses in 3, so
  // the first count of a search waits longer than the others.
  localparam int FIRST_SETTLE  = 12;
  localparam logic [4:0] TOP_BAND  = 5'd16;
  localparam logic [4:0] LAST_BAND = 5'd31;

  // STATES AND STEPS
  localparam logic [1:0] IDLE     = 2'd0;
  localparam logic [1:0] SETTLING = 2'd1;
  localparam logic [1:0] COUNTING = 2'd2;
  localparam logic [1:0] DECIDING = 2'd3;

  localparam logic [2:0] LAST_BIT_STEP = 3'd4;  // steps 0 to 4 set bits 4 to 0
  localparam logic [2:0] CENTER_STEP   = 3'd5;  // then the chosen code and its neighbours
  localparam logic [2:0] BELOW_STEP    = 3'd6;
  localparam logic [2:0] ABOVE_STEP    = 3'd7;

  logic [1:0]  state;
  logic [2:0]  step;
  logic [7:0]  timer;
  logic        run_last;
  logic [11:0] start_count;
  logic [11:0] measured;                  // FB edges over the last window
  logic [4:0]  center;                    // result of the approximation
  logic [4:0]  best_band;
  logic [11:0] best_count;

  logic        coarse;
  logic [7:0]  window_last;
  logic [11:0] target;
  logic [4:0]  step_bit;
  logic [4:0]  kept;
  logic        nearer;
  logic [4:0]  choice;
  logic [11:0] choice_count;
  logic        no_band;

  function automatic logic [11:0] distance(logic [11:0] count);
    return count > 12'(FINE_WINDOW) ? count - 12'(FINE_WINDOW) : 12'(FINE_WINDOW) - count;
  endfunction

  // APPROXIMATION
  assign coarse      = step < 3'(COARSE_STEPS);
  assign window_last = coarse ? 8'(COARSE_WINDOW - 1) : 8'(FINE_WINDOW - 1);
  assign target      = coarse ? 12'(COARSE_WINDOW) : 12'(FINE_WINDOW);
  assign step_bit    = 5'b10000 >> step;
  assign kept        = measured > target ? band : band & ~step_bit;

  // NEIGHBOUR CHOICE
  // The approximation's code is counted first and a neighbour replaces the best
  // only when strictly nearer, so a tie keeps that code and then the lower one.
  assign nearer       = step == CENTER_STEP || distance(measured) < distance(best_count);
  assign choice       = nearer ? band : best_band;
  assign choice_count = nearer ? measured : best_count;
  // No band is also the verdict for a bank that does not tune, where the choice
  // can land anywhere, so the margin holds whatever band was chosen.
  assign no_band      = choice_count < 12'(FINE_WINDOW - FAIL_MARGIN) ||
                        choice_count > 12'(FINE_WINDOW + FAIL_MARGIN);

  // SEARCH
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      timer       <= '0;
      run_last    <= 1'b0;
      start_count <= '0;
      measured    <= '0;
      center      <= TOP_BAND;
      best_band   <= TOP_BAND;
      best_count  <= '0;
      band        <= TOP_BAND;
      done        <= 1'b0;
      stall       <= 1'b0;
      fail        <= 1'b0;
    end else begin
      run_last <= run;
      done     <= 1'b0;
      stall    <= 1'b0;
      fail     <= 1'b0;

      if (!run) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: if (!run_last) begin
            band  <= TOP_BAND;
            step  <= '0;
            timer <= '0;
            state <= SETTLING;
          end

          SETTLING: begin
            if (timer == (step == '0 ? 8'(FIRST_SETTLE - 1) : 8'(SETTLE - 1))) begin
              start_count <= fb_count;
              timer       <= '0;
              state       <= COUNTING;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          COUNTING: begin
            if (timer == window_last) begin
              measured <= fb_count - start_count;
              timer    <= '0;
              state    <= DECIDING;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          DECIDING: begin
            state <= SETTLING;

            if (measured == '0) begin
              stall <= 1'b1;
              state <= IDLE;
            end else if (step < LAST_BIT_STEP) begin
              band <= kept | (step_bit >> 1);
              step <= step + 3'd1;
            end else if (step == LAST_BIT_STEP) begin
              band   <= kept;
              center <= kept;
              step   <= CENTER_STEP;
            end else begin
              best_band  <= choice;
              best_count <= choice_count;
              if (step == CENTER_STEP && center != '0) begin
                band <= center - 5'd1;
                step <= BELOW_STEP;
              end else if (step != ABOVE_STEP && center != LAST_BAND) begin
                band <= center + 5'd1;
                step <= ABOVE_STEP;
              end else begin
                band  <= choice;
                done  <= 1'b1;
                fail  <= no_band;
                state <= IDLE;
              end
            end
          end

        endcase
      end
    end
  end

endmodule
