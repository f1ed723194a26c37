  // TIMING
  localparam int HALF_PERIOD  = 2000;
  localparam int STROBE_DELAY = 150;  // EARLY and IN_WIN settle after the rising edge
  localparam int SETTLE       = 100;  // outputs read after the falling edge
  localparam int BUS_DELAY    = 100;  // the bus master drives after the falling edge

  // STATES, GAINS AND REGISTERS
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

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] BAND   = 4'h4;
  localparam logic [3:0] TRIM   = 4'h6;

  // LOGIC UNDER TEST
  logic        ref_clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        start_locked = 1'b0;
  logic        in_win = 1'b0;
  logic        early = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0] prdata;
  logic        pready;
  logic        preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0]  cp_gain;
  logic [4:0]  band, ndiv;
  logic [5:0]  trim;
  logic [3:0]  state;

  biome_ctrl dut (.*);

  always #HALF_PERIOD ref_clk = !ref_clk;

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;
  int cycle = 0;                      // falling edges since reset was released

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps, cycle %0d, state %0d: %s", $time, cycle, state, what);
    end
  endtask

  function automatic int unknown_bits();
    logic [50:0] outputs;
    outputs = {prdata, pready, preset, ring_hold, inj_en, cp_mode, skip, cp_gain, lock, band, ndiv, trim, state};
    return $countbits(outputs, 1'bx, 1'bz);
  endfunction

  // RING
  // FB runs at ratio times the reference rate in the band in use, and stops while
  // the ring is held or stalled.
  real ratio [32];
  bit  stalled = 1'b0;

  task automatic bank(real first, real step);
    for (int code = 0; code < 32; code++) ratio[code] = first * ((1.0 - step) ** code);
  endtask

  always begin : feedback
    real half;
    if (ring_hold !== 1'b0 || stalled || ratio[band] <= 0.0) begin
      fb = 1'b0;
      @(ring_hold or stalled or band);
    end else begin
      half = 2.0 * HALF_PERIOD / ratio[band] / 2.0;
      #(half) fb = !fb;
    end
  end

  // SAMPLER AND PUMP
  // A tracking decision is early while the ring's own edge leads the strobe, and
  // its pump pulse moves that advance by the gain's step. A trim step moves the strobe
  // and so the advance. R2 of a trim reading, the injected edge after a skipped one,
  // reads early while the trim code is below the case's balance code.
  real advance = 3.1;                 // ps
  real drift = 0.0;                   // ps a reference cycle
  real high_step = 0.8;
  real low_step = 0.2;
  real trim_lsb = 0.8;
  int  balance = 32;
  bit  window_open = 1'b1;
  bit  skipped = 1'b0;                // the last reference edge was not injected
  int  skips = 0;
  int  readings = 0;

  always @(posedge ref_clk) begin
    bit         reading;
    logic [1:0] gain;
    reading = inj_en === 1'b1 && skipped;
    skipped = inj_en === 1'b1 && skip === 1'b1;
    if (skipped) skips++;
    if (reading) readings++;
    gain = cp_gain;
    #STROBE_DELAY;
    in_win = window_open;
    if (reading) begin
      early = trim < balance;
      check(gain === GAIN_OFF, "pump withheld over R2");
    end else begin
      early = advance > 0.0;
    end
    if (inj_en === 1'b1 && cp_mode === 1'b1 && gain != GAIN_OFF)
      advance -= (early ? 1.0 : -1.0) * (gain == GAIN_LOW ? low_step : high_step);
    advance += drift;
  end

  int trim_seen = 32;

  always @(trim) if (!$isunknown(trim)) begin
    advance += trim_lsb * (int'(trim) - trim_seen);
    trim_seen = trim;
  end

  // BUS
  task automatic write(logic [3:0] address, logic [15:0] data);
    @(negedge ref_clk) #BUS_DELAY;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk) #BUS_DELAY;
    penable = 1'b1;
    @(negedge ref_clk) #BUS_DELAY;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read(logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk) #BUS_DELAY;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ref_clk) #BUS_DELAY;
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    @(negedge ref_clk) #BUS_DELAY;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [15:0] control(bit enable, int divide = 16, bit trim_on = 1'b1, logic [1:0] gain = 2'b00);
    return 16'({gain, trim_on, 5'(divide), enable});
  endfunction

  // RESET
  // Reset falls after time zero so that the asynchronous reset sees an edge.
  task automatic reset(bit strap = 1'b0);
    #30 rst_n = 1'b0;
    start_locked = strap;
    repeat (2) @(posedge ref_clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    cycle = 0;
  endtask

  always @(negedge ref_clk) if (rst_n) cycle++;

  task automatic cycles(int count);
    repeat (count) @(negedge ref_clk);
    #SETTLE;
  endtask

  task automatic wait_state(logic [3:0] code, int limit, string what);
    int waited;
    waited = 0;
    while (state !== code && waited < limit) begin
      @(negedge ref_clk);
      #SETTLE;
      waited++;
    end
    check(state === code, $sformatf("%s: state %0d within %0d cycles", what, code, limit));
  endtask

  // Outputs are known at every falling edge once reset has been applied.
  always @(negedge ref_clk) begin
    #SETTLE;
    if (rst_n === 1'b1 && unknown_bits() != 0) check(1'b0, "an output is unknown");
  end

  task automatic finish();
    $display("%s: %0d checks, %0d failures", NAME, checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  endtask
