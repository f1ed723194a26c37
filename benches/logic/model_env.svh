  `include "power_up_env.svh"

  // STATES AND REGISTERS
  localparam logic [3:0] HOLD         = 4'd0;
  localparam logic [3:0] ACQUIRE      = 4'd1;
  localparam logic [3:0] PULL_IN      = 4'd2;
  localparam logic [3:0] TRACK        = 4'd3;
  localparam logic [3:0] SLEW         = 4'd4;
  localparam logic [3:0] START        = 4'd5;
  localparam logic [3:0] ENGAGE       = 4'd6;
  localparam logic [3:0] SEARCH       = 4'd7;
  localparam logic [3:0] FAIL         = 4'd8;

  localparam logic [3:0] BAND_REGISTER = 4'h4;
  localparam logic [3:0] TRIM_REGISTER = 4'h6;

  // TIMING AND THE LOGIC'S LIMITS
  localparam real PS = 1.0e12;
  localparam real REFERENCE_HZ = 250.0e6;
  localparam int  DIVIDE = 16;
  localparam int  ACQUIRE_LIMIT = 1024;
  localparam int  PULL_LIMIT = 64;
  localparam int  RETRY_LIMIT = 4;
  localparam int  STALL_LIMIT = 4;
  localparam int  PRESET_CYCLES = 192;
  localparam int  SEARCH_CYCLES = 1650;
  localparam int  LOCK_CYCLES = 3000;       // from ENABLE to LOCK and a settled trim, search included

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;
  int asserts_before = 0;

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %.3f us, state %s: %s", $realtime / 1e6, state_name(state), what);
    end
  endtask

  task automatic finish(string name);
    $display("%s: %0d checks, %0d failures", name, checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  endtask

  // LOOP LOG
  // Sampled at each falling edge before the logic acts on it, so lose, state and the
  // decision flags are those of the cycle that ends there.
  logic [3:0] visited [$];            // states in the order entered
  int  losses = 0;
  string causes = "";                 // state and cause of each loss
  int  lock_falls = 0;
  int  state_cycles = 0;              // falling edges in the present state
  int  longest_acquire = 0;
  int  longest_slew = 0;
  int  pull_decisions = 0;            // decisions counted in the last PULL_IN
  real vctrl_low = 1.0e9;
  real vctrl_high = -1.0e9;

  function automatic string loss_cause();
    string cause;
    cause = "";
    if (ctrl.lock_detect.lose_window) cause = {cause, " IN_WIN"};
    if (ctrl.lock_detect.lose_run) cause = {cause, " run"};
    if (ctrl.lock_detect.lose_range) cause = {cause, " range"};
    if (ctrl.lock_detect.lose_acquire) cause = {cause, " ACQUIRE limit"};
    if (ctrl.lock_detect.lose_pull) cause = {cause, " PULL_IN limit"};
    return cause;
  endfunction

  always @(negedge ref_clk) if (rst_n === 1'b1) begin
    if (ctrl.lose === 1'b1) begin
      losses++;
      causes = {causes, losses > 1 ? ", " : "", state_name(state), " by", loss_cause()};
      $display("loss %0d at %.3f us in %s by%s, VCTRL %.4f V", losses, $realtime / 1e6, state_name(state),
               loss_cause(), vctrl);
    end
    if (state === PULL_IN && ctrl.seq.counted) pull_decisions++;
    if (state === ACQUIRE && state_cycles > longest_acquire) longest_acquire = state_cycles;
    if (state === SLEW && state_cycles > longest_slew) longest_slew = state_cycles;
  end

  always @(state) if (rst_n === 1'b1) begin
    visited.push_back(state);
    state_cycles = 0;
    if (state === PULL_IN) pull_decisions = 0;
  end

  always @(negedge ref_clk) #1 state_cycles++;

  always @(negedge lock) if (rst_n === 1'b1) lock_falls++;

  always @(vctrl) begin
    if (vctrl < vctrl_low) vctrl_low = vctrl;
    if (vctrl > vctrl_high) vctrl_high = vctrl;
  end

  task automatic watch_vctrl();
    vctrl_low = vctrl;
    vctrl_high = vctrl;
  endtask

  function automatic int entered(logic [3:0] code, int from = 0);
    int count;
    count = 0;
    for (int index = from; index < visited.size(); index++) if (visited[index] === code) count++;
    return count;
  endfunction

  // START
  // Every case starts from reset with the model's knobs at rest, and with the band
  // given through the BAND override when given_band is not negative. The filter keeps
  // what the case before left, and PRESET's 192 cycles bring it back to VMID. Reset
  // is applied just after a falling edge, because one applied just after a rising edge
  // stops injection under a pump pulse that the model has already started.
  task automatic restart(int given_band = -1, int divide = DIVIDE);
    if ($realtime > 0.0) @(negedge ref_clk);
    model.ring.stalled = 1'b0;
    model.ring.band_scale = 1.0;
    model.pump.push_scale = 1.0;
    model.pump.pull_scale = 1.0;
    model.inject.ref_shift = 0.0;
    model.sampler.flip_shift = 0.0;
    vdd = biome_params::VDD;

    #30 rst_n = 1'b0;
    visited.delete();
    losses = 0;
    causes = "";
    lock_falls = 0;
    longest_acquire = 0;
    longest_slew = 0;
    history = "";
    changes = 0;
    last_rise = -1.0;
    settled_at = -1.0;
    held = 0;
    trim_held = 0;
    lock_rises = 0;
    asserts_before = model.assert_failures;
    repeat (2) @(posedge ref_clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;

    if (given_band >= 0) write(BAND_REGISTER, {1'b1, 10'd0, 5'(given_band)});
    write(CTRL, 16'({2'b00, 1'b1, 5'(divide), 1'b1}));
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge ref_clk);
    #(BUS_DELAY);
  endtask

  task automatic wait_state(logic [3:0] code, int limit, string what);
    int waited;
    waited = 0;
    while (state !== code && waited < limit) begin
      @(negedge ref_clk);
      #(BUS_DELAY);
      waited++;
    end
    check(state === code, $sformatf("%s: %s within %0d cycles", what, state_name(code), limit));
  endtask

  // Runs until LOCK has held HELD injected cycles, and the trim too when settled is set.
  task automatic wait_lock(int limit, bit settled = 1'b1);
    int waited;
    waited = 0;
    while (waited < limit && !(lock_held() && (!settled || (settled_at >= 0.0 && trim_held >= HELD)))) begin
      @(negedge ref_clk);
      waited++;
    end
    #(BUS_DELAY);
  endtask

  task automatic locked(string what, int limit = LOCK_CYCLES);
    wait_lock(limit);
    check(lock_held() && settled_at >= 0.0 && losses == 0,
          $sformatf("%s: LOCK and a settled trim without a loss within %0d cycles (%s)", what, limit, history));
    $display("%s: LOCK at %.3f us, band %0d, trim %0d, VCTRL %.4f V", what, last_rise / 1e6, band, trim, vctrl);
  endtask

  task automatic read(logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk) #(BUS_DELAY);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ref_clk) #(BUS_DELAY);
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    @(negedge ref_clk) #(BUS_DELAY);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic no_model_asserts(string what);
    check(model.assert_failures == asserts_before,
          $sformatf("%s: %0d model assertions", what, model.assert_failures - asserts_before));
  endtask

  // MODEL
  function automatic real target_hz(int divide = DIVIDE);
    return divide * REFERENCE_HZ;
  endfunction

  // A band's frequency at a VCTRL on the model's own curve at the present supply, before band_scale
  function automatic real band_hz_at(int code, real volts);
    return model.ring.band_frequency(code, volts) * (1.0 + biome_params::SUPPLY_PER_VOLT * (vdd - biome_params::VDD));
  endfunction

  // The injected-cycle error at a trim code with the loop at its balance, e = d_ref - d_ring - D + t_os (s)
  function automatic real balance_error(int code);
    return biome_params::INJECTION_GAIN * (biome_params::D_REF + model.inject.ref_shift - biome_params::D_RING
                                           - biome_params::strobe(code) + biome_params::FLIP
                                           + model.sampler.flip_shift);
  endfunction
