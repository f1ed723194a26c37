  // TIMING
  localparam real HALF_PERIOD = 2000.0;     // ps, 250 MHz reference
  localparam int  HELD = 16;                // injected cycles that LOCK holds past its last rise
  localparam real LIMIT = 40.0e6;           // ps of simulated time before the run gives up
  localparam real BUS_DELAY = 100.0;

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] TRIM = 4'h6;

  // LOGIC AND MODEL
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        fb, early, in_win, vc_hi, vc_lo, clk_out;
  logic        preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0]  cp_gain;
  logic [4:0]  band, ndiv;
  logic [5:0]  trim;
  logic [3:0]  state;
  real         vdd = biome_params::VDD, phase_noise = 0.0, vctrl, vc1;

  biome_ctrl ctrl (
    .ref_clk, .rst_n, .fb, .start_locked(1'b0), .in_win, .early, .vc_hi, .vc_lo,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .preset, .ring_hold, .inj_en, .cp_mode, .skip, .cp_gain, .lock, .band, .ndiv, .trim, .state
  );

  biome_mdll_model model (
    .ref_clk, .preset, .ring_hold, .inj_en, .cp_mode, .skip, .cp_gain, .band, .ndiv, .trim,
    .vdd, .phase_noise, .fb, .early, .in_win, .vc_hi, .vc_lo, .clk_out, .vctrl, .vc1
  );

  always #(HALF_PERIOD) ref_clk = !ref_clk;

  // BUS
  task automatic write(logic [3:0] address, logic [15:0] data);
    @(negedge ref_clk) #(BUS_DELAY);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk) #(BUS_DELAY);
    penable = 1'b1;
    @(negedge ref_clk) #(BUS_DELAY);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // STATE HISTORY
  function automatic string state_name(logic [3:0] code);
    case (code)
      4'd0: return "HOLD";
      4'd1: return "ACQUIRE";
      4'd2: return "PULL_IN";
      4'd3: return "TRACK";
      4'd4: return "SLEW";
      4'd5: return "START";
      4'd6: return "ENGAGE";
      4'd7: return "SEARCH";
      4'd8: return "FAIL";
      4'd9: return "SETTLE";
      default: return "UNKNOWN";
    endcase
  endfunction

  string history = "";
  int    changes = 0;
  localparam int HISTORY_SHOWN = 60;

  always @(state) if (rst_n === 1'b1) begin
    changes++;
    if (changes <= HISTORY_SHOWN)
      history = {history, changes > 1 ? ", " : "", $sformatf("%s %.3f", state_name(state), $realtime / 1e6)};
  end

  // LOCK AND TRIM
  // held counts injected edges since LOCK's last rise while it stays high, and trim_held
  // those since the trim settled.
  real last_rise = -1.0;
  real settled_at = -1.0;
  int  held = 0;
  int  trim_held = 0;
  int  lock_rises = 0;
  real hold_error = 0.0;
  real lock_vctrl = 0.0;

  always @(posedge lock) begin
    last_rise = $realtime;
    lock_rises++;
    held = 0;
    hold_error = 0.0;
    lock_vctrl = vctrl;
  end

  always @(posedge ctrl.strobe_trim.settled) begin
    settled_at = $realtime;
    trim_held = 0;
  end

  always @(negedge ctrl.strobe_trim.settled) settled_at = -1.0;

  always @(posedge clk_out) if (model.injected) begin
    if (lock) begin
      held++;
      if ((model.inject.error > 0 ? model.inject.error : -model.inject.error) > hold_error)
        hold_error = model.inject.error > 0 ? model.inject.error : -model.inject.error;
    end
    if (settled_at >= 0.0) trim_held++;
  end

  function automatic bit lock_held();
    return lock === 1'b1 && held >= HELD;
  endfunction

  // POWER-UP
  // Reset falls after time zero so that the asynchronous reset sees an edge.
  task automatic power_up(int divide);
    #30 rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    write(CTRL, 16'({2'b00, 1'b1, 5'(divide), 1'b1}));
  endtask

  // Runs until LOCK and the trim have both held HELD injected cycles, or to the limit.
  task automatic run_to_lock();
    while ($realtime < LIMIT && !(lock_held() && settled_at >= 0.0 && trim_held >= HELD))
      @(negedge ref_clk);
  endtask

  task automatic report_lock();
    if (lock_held()) $display("cold_start_us = %.4f", last_rise / 1e6);
    else $display("cold_start_us = inf");
    $display("locked = %0d", lock_held());
    $display("lock_rises = %0d", lock_rises);
    $display("held_cycles = %0d", held);
    $display("hold_error_ps = %.4f", lock_held() ? hold_error : 1.0e9);
    if (settled_at >= 0.0) $display("trim_settled_us = %.4f", settled_at / 1e6);
    else $display("trim_settled_us = inf");
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("trim_fail = %0d", ctrl.trim_fail);
    $display("band_fail = %0d", ctrl.band_fail);
    $display("loss_count = %0d", ctrl.loss_count);
    $display("vctrl_at_lock_v = %.5f", lock_vctrl);
    $display("vctrl_v = %.5f", vctrl);
    $display("last_error_ps = %.4f", model.inject.error);
    $display("run_us = %.4f", $realtime / 1e6);
    $display("state_history = %s", history);
  endtask
