  // TIMING
  localparam int HALF_PERIOD  = 2000;
  localparam int STROBE_DELAY = 150;  // EARLY and IN_WIN settle after the rising edge
  localparam int PULSE_END    = 450;  // STB, then the 200 ps pump pulse
  localparam int SETTLE       = 100;  // outputs read after the falling edge

  // STATES AND GAINS
  localparam logic [3:0] HOLD    = 4'd0;
  localparam logic [3:0] ACQUIRE = 4'd1;
  localparam logic [3:0] PULL_IN = 4'd2;
  localparam logic [3:0] TRACK   = 4'd3;
  localparam logic [3:0] SLEW    = 4'd4;
  localparam logic [3:0] START   = 4'd5;
  localparam logic [3:0] ENGAGE  = 4'd6;
  localparam logic [3:0] SEARCH  = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;
  localparam logic [3:0] SETTLE_STATE = 4'd9;

  localparam logic [1:0] GAIN_OFF  = 2'b00;
  localparam logic [1:0] GAIN_LOW  = 2'b01;
  localparam logic [1:0] GAIN_HIGH = 2'b10;

  // LOGIC UNDER TEST
  // The band is given through its override, so each start holds PRESET for its
  // settling time and goes to ACQUIRE without a search. The trim is off.
  logic        ref_clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        start_locked = 1'b0;
  logic        in_win = 1'b1;
  logic        early = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0] prdata;
  logic        pready, preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0]  cp_gain;
  logic [4:0]  band, ndiv;
  logic [5:0]  trim;
  logic [3:0]  state;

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
    logic [50:0] outputs;
    outputs = {prdata, pready, preset, ring_hold, inj_en, cp_mode, skip, cp_gain, lock, band, ndiv, trim, state};
    check($countbits(outputs, 1'bx, 1'bz) == 0, $sformatf("unknown output bits %b", outputs));
  endtask

  task automatic write(logic [3:0] address, logic [15:0] data);
    @(negedge ref_clk) #SETTLE;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk) #SETTLE;
    penable = 1'b1;
    @(negedge ref_clk) #SETTLE;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  function automatic string state_name(logic [3:0] code);
    case (code)
      HOLD:    return "HOLD";
      SETTLE_STATE: return "SETTLE";
      SEARCH:  return "SEARCH";
      FAIL:    return "FAIL";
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
    write(4'h4, 16'h8010);
    write(4'h0, 16'h0021);

    repeat (CYCLES) @(negedge ref_clk);
    #(2 * SETTLE);
    final_checks();

    $display("%m: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end
