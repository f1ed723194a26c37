// ACQUIRE's cycle limit and range monitor, the retries that follow, and LOCK_FAIL.

`timescale 1ps/1ps

module acquire_limit_tb;

  localparam string NAME = "acquire_limit_tb";
  localparam int ACQUIRE_LIMIT = 1024;
  localparam int RETRY_LIMIT = 4;
  localparam int PRESET_CYCLES = 192;
  localparam int SEARCH_CYCLES = 1650;

  `include "ctrl_env.svh"

  // PFD AND FILTER
  // In ACQUIRE the PFD moves VCTRL a sixteenth of the way a cycle toward the voltage
  // at which the ring runs at N times the reference, clipped at the rails. PRESET
  // holds VCTRL at VMID and the parked pump leaves it where it is. The stand-in ring
  // tunes a quarter of its frequency a volt, so a band 11% fast asks for a VCTRL below
  // ground and still runs 1.7% fast with VCTRL at the rail. IN_WIN is high in ACQUIRE
  // while the ring is within 0.2% of its target.
  localparam real VMID = 0.325;
  localparam real RANGE_HIGH = 0.48;
  localparam real RANGE_LOW = 0.17;
  localparam real RAIL_HIGH = 0.7;
  localparam real TUNING = 0.25;      // fraction of the ring's frequency a volt
  localparam real PULL = 1.0 / 16.0;
  localparam real WINDOW = 0.002;

  real vctrl = VMID;
  real offset = 0.0;                  // ring in ACQUIRE against the band search's count
  bit  window_misses = 1'b0;          // IN_WIN low every fourth cycle in ACQUIRE
  bit  monitor_quiet = 1'b0;          // VC_HI and VC_LO stuck low

  function automatic real ring_error();
    return ratio[band] * (1.0 + offset) * (1.0 + TUNING * (vctrl - VMID)) - 1.0;
  endfunction

  always @(posedge ref_clk) begin
    real target;
    #(STROBE_DELAY / 3);
    if (preset === 1'b1) begin
      vctrl = VMID;
    end else if (cp_mode === 1'b0) begin
      target = VMID + (1.0 / (ratio[band] * (1.0 + offset)) - 1.0) / TUNING;
      if (target < 0.0) target = 0.0;
      if (target > RAIL_HIGH) target = RAIL_HIGH;
      vctrl += PULL * (target - vctrl);
    end
    vc_hi = vctrl > RANGE_HIGH && !monitor_quiet;
    vc_lo = vctrl < RANGE_LOW && !monitor_quiet;
    if (state === ACQUIRE)
      window_open = (ring_error() < WINDOW && ring_error() > -WINDOW) && !(window_misses && cycle % 4 == 0);
    else
      window_open = 1'b1;
  end

  // STATE LOG
  // Losses in ACQUIRE show as ACQUIRE followed by HOLD or FAIL, with injection never on.
  int acquire_run = 0;                // cycles in ACQUIRE without a break
  int acquire_losses = 0;
  int last_run = 0;                   // cycles of the last ACQUIRE that ended in a loss
  int searches = 0;
  int fails = 0;
  bit flagged = 1'b0;                 // VC_HI or VC_LO seen in the last ACQUIRE
  logic [3:0] last_state = HOLD;

  always @(negedge ref_clk) begin
    #(SETTLE - 1);
    if (rst_n === 1'b1) begin
      if (last_state === ACQUIRE && (state === HOLD || state === FAIL)) begin
        acquire_losses++;
        last_run = acquire_run;
        check(preset === 1'b1 && inj_en === 1'b0 && lock === 1'b0 && cp_gain === GAIN_OFF && cp_mode === 1'b1,
              "a loss in ACQUIRE returns to PRESET with the pump parked");
      end
      if (state === SEARCH && last_state !== SEARCH) searches++;
      if (state === FAIL && last_state !== FAIL) fails++;
      if (state === ACQUIRE) begin
        acquire_run++;
        if (vc_hi === 1'b1 || vc_lo === 1'b1) flagged = 1'b1;
      end else begin
        acquire_run = 0;
      end
      if (state === START) flagged = 1'b0;
    end
    last_state = state;
  end

  task automatic start(logic [15:0] band_write, real acquire_offset = 0.0, bit misses = 1'b0, bit quiet = 1'b0);
    bank(1.6, 0.045);
    advance = 3.1;
    offset = acquire_offset;
    window_misses = misses;
    monitor_quiet = quiet;
    reset();
    acquire_losses = 0;
    searches = 0;
    fails = 0;
    if (band_write[15]) write(BAND, band_write);
    write(TRIM, 16'd40);
    write(CTRL, control(1'b1, 16, 1'b0));
  endtask

  task automatic status_is(logic [3:0] want_state, logic want_lock_fail, logic want_band_fail, int want_count,
                           string what);
    logic [15:0] data;
    read(STATUS, data);
    check(data[3:0] === want_state && data[7] === want_lock_fail && data[6] === want_band_fail &&
          data[4] === (want_state === TRACK) && data[15:8] === 8'(want_count),
          $sformatf("%s: STATUS %h, want state %0d, LOCK_FAIL %b, BAND_FAIL %b, LOSS_COUNT %0d", what, data,
                    want_state, want_lock_fail, want_band_fail, want_count));
  endtask

  // The next ACQUIRE and its end, which must be the given loss.
  task automatic lost_in_acquire(int losses, string what);
    wait_state(ACQUIRE, PRESET_CYCLES + SEARCH_CYCLES + 20, $sformatf("%s: ACQUIRE %0d", what, losses));
    while (state === ACQUIRE && acquire_run < ACQUIRE_LIMIT + 8) cycles(1);
    check(acquire_losses == losses, $sformatf("%s: loss %0d in ACQUIRE, %0d seen after %0d cycles there",
                                              what, losses, acquire_losses, last_run));
    $display("%s: loss %0d at cycle %0d after %0d cycles in ACQUIRE, band %0d, VCTRL %0.3f V, state %0d", what,
             acquire_losses, cycle, last_run, band, vctrl, state);
  endtask

  task automatic failed(int losses, string what);
    check(state === FAIL && fails == 1, $sformatf("%s: FAIL after %0d losses in a row, state %0d", what, losses,
                                                  state));
    check(preset === 1'b1 && ring_hold === 1'b0 && inj_en === 1'b0 && lock === 1'b0 && cp_gain === GAIN_OFF,
          $sformatf("%s: FAIL holds VCTRL at VMID with the ring running and the pump parked", what));
    status_is(FAIL, 1'b1, 1'b0, losses, $sformatf("%s: LOCK_FAIL", what));
    cycles(ACQUIRE_LIMIT + PRESET_CYCLES);
    check(state === FAIL && acquire_losses == losses, $sformatf("%s: no retry until ENABLE falls", what));
    check(trim === 6'd40, $sformatf("%s: trim code kept, %0d", what, trim));
  endtask

  // CASES
  // IN_WIN high three cycles in four, with VCTRL settled inside the range: the
  // cycle limit alone ends ACQUIRE, at its 1024th cycle.
  task automatic window_limit();
    $display("IN_WIN never four cycles in a row");
    start(16'h800a, 0.0, 1'b1);
    for (int loss = 1; loss <= RETRY_LIMIT; loss++) begin
      lost_in_acquire(loss, "window");
      check(last_run == ACQUIRE_LIMIT && !flagged,
            $sformatf("window: ACQUIRE ended after %0d cycles, want %0d, range monitor quiet (%b)", last_run,
                      ACQUIRE_LIMIT, flagged));
      if (loss == 1) status_is(HOLD, 1'b0, 1'b0, 1, "window: first loss counted");
    end
    check(searches == 0, "window: no band search while the band is given");
    failed(RETRY_LIMIT, "window");

    write(CTRL, control(1'b0, 16, 1'b0));
    cycles(1);
    check(state === HOLD, "window: HOLD once ENABLE is cleared");
    status_is(HOLD, 1'b1, 1'b0, RETRY_LIMIT, "window: LOCK_FAIL readable after ENABLE falls");
    window_misses = 1'b0;
    write(CTRL, control(1'b1, 16, 1'b0));
    wait_state(START, 12, "window: a new start once ENABLE is set again");
    status_is(ACQUIRE, 1'b0, 1'b0, RETRY_LIMIT, "window: LOCK_FAIL cleared by the new start");
    wait_state(TRACK, 200, "window: lock once IN_WIN comes");
  endtask

  // Band 8 given, 10.7% fast: VCTRL heads for the low rail, VC_LO ends ACQUIRE.
  task automatic band_given_off();
    $display("band override 11%% off");
    start(16'h8008);
    for (int loss = 1; loss <= RETRY_LIMIT; loss++) begin
      lost_in_acquire(loss, "band given");
      check(flagged && last_run < ACQUIRE_LIMIT,
            $sformatf("band given: the range monitor ended ACQUIRE after %0d cycles", last_run));
      if (loss < RETRY_LIMIT) status_is(HOLD, 1'b0, 1'b0, loss, $sformatf("band given: loss %0d counted", loss));
    end
    check(searches == 0, "band given: no band search while the band is given");
    failed(RETRY_LIMIT, "band given");
  endtask

  // The same band with the range monitor silent: VCTRL rests at the rail and the
  // cycle limit ends ACQUIRE.
  task automatic band_given_unflagged();
    $display("band override 11%% off, range monitor silent");
    start(16'h8008, 0.0, 1'b0, 1'b1);
    lost_in_acquire(1, "silent monitor");
    check(last_run == ACQUIRE_LIMIT && !flagged && vctrl < 0.001,
          $sformatf("silent monitor: ACQUIRE ended after %0d cycles with VCTRL at %0.3f V", last_run, vctrl));
    status_is(HOLD, 1'b0, 1'b0, 1, "silent monitor: the loss counted");
  endtask

  // The ring in ACQUIRE runs 11% faster than the search counted it, so every
  // search picks band 10 and every ACQUIRE rails VCTRL.
  task automatic misled_search();
    $display("band search misled by 11%%");
    start(16'h0000, 0.11);
    for (int loss = 1; loss <= RETRY_LIMIT; loss++) begin
      lost_in_acquire(loss, "misled search");
      check(flagged && last_run < ACQUIRE_LIMIT && band === 5'd10,
            $sformatf("misled search: the range monitor ended ACQUIRE in band %0d after %0d cycles", band,
                      last_run));
      check(searches == loss, $sformatf("misled search: %0d searches before loss %0d", searches, loss));
      if (loss < RETRY_LIMIT) begin
        wait_state(SEARCH, PRESET_CYCLES + 8, $sformatf("misled search: band search rerun after loss %0d", loss));
        status_is(SEARCH, 1'b0, 1'b0, loss, $sformatf("misled search: loss %0d counted", loss));
      end
    end
    failed(RETRY_LIMIT, "misled search");

    write(CTRL, control(1'b0, 16, 1'b0));
    offset = 0.0;
    write(CTRL, control(1'b1, 16, 1'b0));
    wait_state(SEARCH, 12, "misled search: a new search once ENABLE is set again");
    wait_state(TRACK, SEARCH_CYCLES + 200, "misled search: lock without the offset");
    status_is(TRACK, 1'b0, 1'b0, RETRY_LIMIT, "misled search: LOCK_FAIL cleared, losses kept");
  endtask

  // A lock between losses starts the retries afresh: three losses in ACQUIRE, a
  // lock, a loss in TRACK, and FAIL only at the third loss in ACQUIRE after it.
  task automatic retries_after_lock();
    $display("retries counted afresh after a lock");
    start(16'h8008);
    for (int loss = 1; loss < RETRY_LIMIT; loss++) lost_in_acquire(loss, "before the lock");
    write(BAND, 16'h800a);
    wait_state(TRACK, PRESET_CYCLES + 60, "lock in band 10");
    check(acquire_losses == RETRY_LIMIT - 1, "no fourth loss before the lock");
    write(BAND, 16'h8008);
    @(posedge ref_clk) #300 vc_hi = 1'b1;
    cycles(3);
    check(state === HOLD, "a loss in TRACK");
    for (int loss = RETRY_LIMIT; loss < 2 * RETRY_LIMIT - 1; loss++)
      lost_in_acquire(loss, "after the lock");
    check(state === FAIL && fails == 1,
          $sformatf("FAIL at the fourth loss in a row after the lock, state %0d", state));
    status_is(FAIL, 1'b1, 1'b0, 2 * RETRY_LIMIT - 1, "LOCK_FAIL after seven losses with a lock between");
  endtask

  initial begin
    window_limit();
    band_given_off();
    band_given_unflagged();
    misled_search();
    retries_after_lock();
    finish();
  end

endmodule
