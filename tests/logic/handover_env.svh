  // TIMING
  localparam int HALF_PERIOD  = 2000;
  localparam int STROBE_DELAY = 150;  // EARLY and IN_WIN settle after the rising edge
  localparam int PULSE_END    = 450;  // STB, then the 200 ps pump pulse
  localparam int SETTLE       = 100;  // outputs read after the falling edge

  // STATES AND GAINS
  localparam logic [2:0] HOLD    = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] PULL_IN = 3'd2;
  localparam logic [2:0] TRACK   = 3'd3;
  localparam logic [2:0] SLEW    = 3'd4;
  localparam logic [2:0] START   = 3'd5;
  localparam logic [2:0] ENGAGE  = 3'd6;

  localparam logic [1:0] GAIN_OFF  = 2'b00;
  localparam logic [1:0] GAIN_LOW  = 2'b01;
  localparam logic [1:0] GAIN_HIGH = 2'b10;

  // LOGIC UNDER TEST
  logic       ref_clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       start_locked = 1'b0;
  logic       in_win = 1'b1;
  logic       early = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [4:0] band_preset = 5'd16;
  logic [5:0] trim_preset = 6'd32;

  logic       preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0] cp_gain;
  logic [4:0] band;
  logic [5:0] trim;
  logic [2:0] state;

  biome_ctrl dut (.*);

  always #HALF_PERIOD ref_clk = !ref_clk;

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  int handovers = 0;
  int injected = 0;          // injected rising edges since the last handover
  int lock_rises = 0;
  int lock_handover = 0;
  int lock_edge = 0;
  logic injecting = 1'b0;
  logic lock_before = 1'b0;

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps, handover %0d, injected edge %0d: %s", $time, handovers, injected, what);
    end
  endtask

  task automatic check_known();
    logic [23:0] outputs;
    outputs = {preset, ring_hold, inj_en, cp_mode, skip, cp_gain, lock, band, trim, state};
    check($countbits(outputs, 1'bx, 1'bz) == 0, $sformatf("unknown output bits %b", outputs));
  endtask

  function automatic string state_name(logic [2:0] code);
    case (code)
      HOLD:    return "HOLD";
      ACQUIRE: return "ACQUIRE";
      PULL_IN: return "PULL_IN";
      TRACK:   return "TRACK";
      SLEW:    return "SLEW";
      START:   return "START";
      ENGAGE:  return "ENGAGE";
      default: return $sformatf("%b", code);
    endcase
  endfunction

  function automatic string edge_label();
    if (!inj_en) return "-";
    return $sformatf("%0d", injected);
  endfunction

  // SAMPLER AND WINDOW
  // The pump gain is checked at every injected edge of every handover: off over
  // the first, whose decision the logic drops, and on from the second. Outside
  // injection the strobes alternate, so a decision that leaks into the history
  // shows as a reversal.
  always @(posedge ref_clk) begin
    logic [1:0] gain;
    check_known();
    if (inj_en) begin
      injected++;
      gain = cp_gain;
      if (injected == 1)
        check(cp_mode === 1'b1 && gain === GAIN_OFF, "pump withheld over the first injected edge");
      if (injected == 2)
        check(cp_mode === 1'b1 && (gain === GAIN_LOW || gain === GAIN_HIGH),
              "pump on at the second injected edge");
      injected_edge();

      #STROBE_DELAY;
      early  = decision(handovers, injected);
      in_win = window(handovers, injected);

      #(PULSE_END - STROBE_DELAY);
      check(cp_gain === gain, "CP_GAIN steady over the pump pulse");
    end else begin
      #STROBE_DELAY;
      early  = !early;
      in_win = 1'b1;
    end
  end

  // FALLING EDGES
  always @(negedge ref_clk) begin
    logic read;
    read = early;
    #SETTLE;
    check_known();

    if (rst_n) begin
      cycle++;
      if (inj_en && !injecting) begin
        handovers++;
        injected = 0;
      end
      injecting = inj_en;

      if (lock === 1'b1 && lock_before !== 1'b1) begin
        lock_rises++;
        lock_handover = handovers;
        lock_edge = injected;
      end
      lock_before = lock;

      $display("%5d  %-8s %6b %8b %8b %5b %6b  %s",
               cycle, state_name(state), inj_en, cp_mode, cp_gain, lock, read, edge_label());
      falling_edge();
    end
  end

  // RUN
  initial begin
    $display("cycle  state    inj_en  cp_mode  cp_gain  lock  early  edge");

    // Reset falls after time zero, as in the loop deck, so the asynchronous
    // reset sees an edge before the first reference edge.
    #30 rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    start = 1'b1;

    repeat (CYCLES) @(negedge ref_clk);
    #(2 * SETTLE);
    final_checks();

    $display("%m: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end
