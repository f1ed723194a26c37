// Starts of the loop: PRESET's settling, band search, acquisition, handover and lock.

`timescale 1ps/1ps

module start_tb;

  localparam string NAME = "start_tb";
  localparam int PRESET_CYCLES = 192;

  `include "ctrl_env.svh"

  // STATE LOG
  int entry [16];                     // cycle at which each state was last entered
  int visits [16];
  logic [3:0] last_state = HOLD;
  int preset_run = 0;                 // cycles PRESET has been high without a break
  int preset_at_search = -1;

  always @(negedge ref_clk) begin
    #(SETTLE - 1);
    if (rst_n === 1'b1) begin
      preset_run = preset === 1'b1 ? preset_run + 1 : 0;
      if (state !== last_state) begin
        entry[state] = cycle;
        visits[state]++;
        if (state === SEARCH) preset_at_search = preset_run;
      end
      last_state = state;

      if (state === SEARCH || state === SETTLE_STATE)
        check(preset === 1'b1 && ring_hold === 1'b0 && inj_en === 1'b0 && cp_gain === GAIN_OFF &&
              cp_mode === 1'b1, "ring running, PRESET high and the pump parked while settling or searching");
      if (state === HOLD)
        check(ring_hold === 1'b1 && inj_en === 1'b0 && cp_gain === GAIN_OFF && lock === 1'b0 && skip === 1'b0,
              "ring held, injection off and no LOCK in HOLD");
      if (state === START || state === ACQUIRE)
        check(preset === 1'b0 && ring_hold === 1'b0 && inj_en === 1'b0, "PRESET released once the band is set");
    end
  end

  function automatic int nearest_band();
    int best = 0;
    for (int code = 1; code < 32; code++)
      if ((ratio[code] - 1.0) ** 2 < (ratio[best] - 1.0) ** 2) best = code;
    return best;
  endfunction

  task automatic clear_log();
    for (int code = 0; code < 16; code++) begin
      entry[code] = -1;
      visits[code] = 0;
    end
    last_state = HOLD;
    preset_at_search = -1;
  endtask

  task automatic status_is(logic [3:0] want_state, logic want_lock, logic want_band_fail, string what);
    logic [15:0] data;
    read(STATUS, data);
    check(data[3:0] === state && data[3:0] === want_state && data[4] === want_lock && data[6] === want_band_fail,
          $sformatf("%s: STATUS %h", what, data));
  endtask

  // CASES
  task automatic cold_start();
    int expected;
    logic [15:0] data;
    $display("cold start");
    bank(1.6, 0.045);
    expected = nearest_band();
    advance = 3.1;
    reset();
    clear_log();
    write(CTRL, control(1'b1));
    wait_state(SEARCH, 260, "band search after PRESET's settling");
    check(preset_at_search >= PRESET_CYCLES,
          $sformatf("PRESET high %0d cycles before the search, at least %0d", preset_at_search, PRESET_CYCLES));
    wait_state(START, 2000, "search done");
    $display("cold start: search from cycle %0d to %0d (%0d cycles), band %0d", entry[SEARCH], entry[START],
             entry[START] - entry[SEARCH], band);
    check(band === 5'(expected), $sformatf("band %0d chosen, nearest %0d", band, expected));
    wait_state(ACQUIRE, 4, "acquisition after the search");
    check(cp_mode === 1'b0, "PFD drives VCTRL in ACQUIRE");
    wait_state(ENGAGE, 8, "handover after 4 IN_WIN cycles");
    wait_state(TRACK, 20, "TRACK after the first reversal");
    check(lock === 1'b1 && cp_gain === GAIN_LOW, "LOCK and low gain in TRACK");
    $display("cold start: LOCK at cycle %0d", cycle);
    status_is(TRACK, 1'b1, 1'b0, "STATUS in lock");
    read(BAND, data);
    check(data === 16'(expected), $sformatf("BAND reads the chosen band, %h", data));
    cycles(200);
    check(lock === 1'b1 && visits[HOLD] == 0 && visits[FAIL] == 0 && visits[SEARCH] == 1,
          "lock held with one search and no restart");
  endtask

  task automatic disabled();
    $display("disabled");
    reset();
    clear_log();
    cycles(300);
    check(state === HOLD && preset === 1'b1 && ring_hold === 1'b1 && visits[SETTLE_STATE] == 0,
          "HOLD with PRESET and the ring held while ENABLE is low");
    write(CTRL, control(1'b1));
    wait_state(SETTLE_STATE, 8, "ring released after ENABLE");
    wait_state(SEARCH, 2, "no second wait, PRESET has settled C1 already");
  endtask

  task automatic locked_start();
    $display("start_locked");
    reset(1'b1);
    clear_log();
    write(CTRL, control(1'b1));
    wait_state(START, 12, "START straight after HOLD");
    wait_state(ACQUIRE, 4, "ACQUIRE");
    check(visits[SETTLE_STATE] == 0 && visits[SEARCH] == 0, "no settling and no search with start_locked");
    cycles(20);
    check(preset === 1'b0, "PRESET never high with start_locked");
  endtask

  task automatic band_given();
    logic [15:0] data;
    $display("band override");
    bank(1.6, 0.045);
    reset();
    clear_log();
    write(BAND, 16'h8005);
    write(CTRL, control(1'b1));
    wait_state(START, 260, "START after PRESET's settling, without a search");
    check(visits[SEARCH] == 0 && band === 5'd5, $sformatf("no search, band %0d from the override", band));
    check(preset_run == 0 && entry[START] >= PRESET_CYCLES, "PRESET held its settling time");
    wait_state(TRACK, 40, "lock in the given band");
    read(BAND, data);
    check(data === 16'h8005, $sformatf("BAND reads the override and its code, %h", data));
  endtask

  task automatic enable_dropped();
    $display("ENABLE cleared in lock");
    write(CTRL, control(1'b0));
    cycles(1);
    check(state === HOLD && ring_hold === 1'b1 && preset === 1'b1 && inj_en === 1'b0 && lock === 1'b0 &&
          skip === 1'b0, "HOLD at once, injection and LOCK off");
    status_is(HOLD, 1'b0, 1'b0, "STATUS after ENABLE cleared");
  endtask

  task automatic division();
    $display("NDIV");
    check(ndiv === 5'd16, "NDIV 16 from reset");
    write(CTRL, control(1'b0, 10));
    cycles(1);
    check(ndiv === 5'd10, "NDIV 10 written");
    write(CTRL, control(1'b0, 18));
    cycles(1);
    check(ndiv === 5'd18, "NDIV 18 written");
  endtask

  task automatic gain_modes();
    $display("CP_GAIN modes");
    bank(1.6, 0.045);
    advance = 6.0;
    reset();
    clear_log();
    write(BAND, 16'h800a);
    write(CTRL, control(1'b1, 16, 1'b0, 2'b01));
    wait_state(PULL_IN, 260, "PULL_IN");
    cycles(1);
    check(cp_gain === GAIN_LOW, "low gain in PULL_IN when CP_GAIN is 01");
    write(CTRL, control(1'b1, 16, 1'b0, 2'b10));
    wait_state(TRACK, 60, "TRACK");
    cycles(1);
    check(cp_gain === GAIN_HIGH, "high gain in TRACK when CP_GAIN is 10");
    write(CTRL, control(1'b1, 16, 1'b0, 2'b00));
    cycles(1);
    check(cp_gain === GAIN_LOW, "low gain in TRACK when CP_GAIN is 00");
  endtask

  initial begin
    cold_start();
    enable_dropped();
    division();
    disabled();
    locked_start();
    band_given();
    gain_modes();
    finish();
  end

endmodule
